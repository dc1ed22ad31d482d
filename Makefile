# ==========================================================================
# Makefile    build targets of oleander_sar
# ==========================================================================

# Paths are taken from the folder that make runs in, so a run folder with
# links to rtl/ builds into its own build/.
BUILD      ?= build
VERILATOR  ?= verilator
CXX        ?= g++
PYTHON_EXE ?= python3

# Flags from the caller's environment never reach the C++ compile, to
# keep out -march=native, which gcc 12.2 miscompiles on some hosts.
unexport CFLAGS CXXFLAGS CPPFLAGS LDFLAGS

.PHONY: all cosim stimulus layout flow test convert clean model linearity spectrum plots sine
all: cosim stimulus layout flow

# ==========================================================================
# Controller for d_cosim
# ==========================================================================

CTRL_RTL    := rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv rtl/sar_clock_gate.sv
COSIM       := $(BUILD)/cosim
COSIM_OBJ   := $(COSIM)/obj
NGSPICE_SRC ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
SHIM        := $(NGSPICE_SRC)/verilator_shim.cpp $(NGSPICE_SRC)/verilator_main.cpp
VL_FLAGS    := --cc --prefix Vlng --top-module sar_ctrl_cosim --Mdir $(COSIM_OBJ) -CFLAGS -fpic -CFLAGS -I$(NGSPICE_SRC)

cosim: $(COSIM)/sar_ctrl_cosim.so

# These are the steps of ngspice's vlnggen script, written out because
# vlnggen names its library after a .v argument (it writes a hidden .so for
# .sv sources) and exits with 0 when a step fails. The shim needs a port
# table from the verilated header before it compiles, and the executable
# that Verilator links is only a way to get every object built.
$(COSIM)/sar_ctrl_cosim.so: $(CTRL_RTL) $(SHIM)
	rm -rf $(COSIM_OBJ)
	mkdir -p $(COSIM_OBJ)
	$(VERILATOR) $(VL_FLAGS) $(CTRL_RTL)
	sed -n 's/^ *VL_IN\([0-9]*\)(&\([^;]*\));.*/VL_DATA(\1,\2)/p'    $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inputs.h
	sed -n 's/^ *VL_OUT\([0-9W]*\)(&\([^;]*\));.*/VL_DATA(\1,\2)/p'  $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/outputs.h
	sed -n 's/^ *VL_INOUT\([0-9]*\)(&\([^;]*\));.*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inouts.h
	$(VERILATOR) $(VL_FLAGS) --build --exe -j 2 $(SHIM) $(CTRL_RTL)
	$(CXX) -shared -o $@.partial $(COSIM_OBJ)/verilator_shim.o $(COSIM_OBJ)/verilated.o \
	    $(COSIM_OBJ)/verilated_threads.o $(COSIM_OBJ)/Vlng__ALL.a -pthread -latomic
	mv $@.partial $@

# ==========================================================================
# Testbench stimulus
# ==========================================================================

STIMULUS := $(foreach bench,conv dc8 wake pd power,benches/stim_$(bench).spice)

SLOW_STIMULUS := benches/slow_clock_stim.spice

stimulus: $(STIMULUS) $(SLOW_STIMULUS)

$(STIMULUS) &: benches/sar_stimulus.py
	python3 benches/sar_stimulus.py

$(SLOW_STIMULUS): benches/clock_stimulus.py benches/sar_stimulus.py
	python3 benches/clock_stimulus.py

# ==========================================================================
# Comparator layout
# ==========================================================================

LAYOUT := $(BUILD)/layout/sar_comparator.gds

layout: $(LAYOUT)

$(LAYOUT): layout/sar_comparator.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/sar_comparator.py $(@:.gds=.partial.gds)
	mv $(@:.gds=.partial.gds) $@

# ==========================================================================
# Real-number model
# ==========================================================================

# The long records take the parameters that the model bench wrote at
# CORNER, so that bench must have run there first.
MODEL_SRC    := model/sar_model_tb.sv model/sar_model.sv rtl/sar_ctrl.sv rtl/sar_clock_gate.sv
MODEL_VVP    := $(BUILD)/model/sar_model.vvp
CORNER       ?= tt
MODEL_PARAMS ?= $(BUILD)/signoff/oleander_sar.sim.model/spec/model/$(CORNER)/model/dc8.params

model: $(MODEL_VVP)

$(MODEL_VVP): $(MODEL_SRC)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(MODEL_SRC)

linearity: $(MODEL_VVP)
	python3 model/model_record.py linearity --params $(MODEL_PARAMS) --executable $(MODEL_VVP) \
	    --folder $(BUILD)/model/linearity_$(CORNER)

spectrum: $(MODEL_VVP)
	python3 model/model_record.py spectrum --params $(MODEL_PARAMS) --executable $(MODEL_VVP) \
	    --folder $(BUILD)/model/spectrum_$(CORNER)

# A coherent sine at CORNER on the whole circuit, two simulations of 17
# and 18 conversions at once, against the model on the block runs of
# model_spectrum at the same corner. It takes about half an hour of CPU at
# ss and is not part of the sign-off run.
SINE_BLOCKS := $(BUILD)/sine/blocks_$(CORNER)

sine: cosim layout
	signoff sim signoff/oleander_sar.toml model_spectrum --corner $(CORNER) -j 1 --out $(SINE_BLOCKS)
	python3 benches/sine_bench.py --blocks $(SINE_BLOCKS)/spec/model_spectrum/$(CORNER) \
	    --folder $(BUILD)/sine/$(CORNER)

# ==========================================================================
# Controller through the stock flow
# ==========================================================================

FLOW_RESULT := $(BUILD)/flow/reports/sky130hd/sar_ctrl/base/6_drc.lyrdb
FLOW_INPUTS := rtl/sar_ctrl.sv $(wildcard flow/*)

flow: $(FLOW_RESULT)

$(FLOW_RESULT): $(FLOW_INPUTS)
	BUILD=$(BUILD) flow/run_flow.sh

# ==========================================================================
# Tests and a quick conversion
# ==========================================================================

test:
	python3 -m pytest -q tests

convert: cosim stimulus layout
	signoff sim signoff/oleander_sar.toml dc8 --corner tt

# The datasheet's curves need a whole sign-off run in RUN and matplotlib.
RUN ?= $(BUILD)/signoff/oleander_sar

plots: layout
	python3 doc/plots/datasheet_plots.py $(RUN)
	klayout -zz -r layout/sar_comparator_png.py -rd gds=$(LAYOUT) -rd png=doc/plots/sar_comparator_layout.png

clean:
	rm -rf $(BUILD)/cosim $(BUILD)/layout $(BUILD)/flow
