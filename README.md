<!-- ======================================================================
     README.md    oleander_sar, 8-bit SAR ADC macro on SKY130
     ====================================================================== -->

# oleander_sar

oleander_sar is an 8-bit, 500 kS/s, fully differential SAR ADC macro on
SKY130 for an automotive housekeeping channel. It converts buffered bridge
and supply readings of ±1 V differential around 0.9 V from −40 to 125 °C
on 1.62 to 1.98 V, and sleeps in power-down between bursts. The comparator
works in the time domain: two voltage-to-time converters each discharge a
precharged capacitor through an input nfet degenerated with res_high_po,
and a NAND arbiter passes the first edge, so the comparator draws no
static current. One conversion takes twelve cycles of a 6 MHz clock.

Every analog block is built from kit transistors and capacitors, and the
controller is co-simulated from SystemVerilog. The comparator core is drawn
by a klayout.db script and simulated from its extracted layout in every
bench that holds it. The other blocks are schematics with estimated wire
loads.

On a fresh clone with the tools of section 5 installed, these two
commands convert and test:

```
make convert
make test
```

`make convert` builds the controller for d_cosim, the testbench stimulus
and the comparator layout, then converts the eight dc8 inputs on the whole
circuit at tt (about 7 CPU-minutes) and prints their codes, analog errors
and gain error, with the rows that judge them. It exits with an error
while one of those rows misses: today the gain error at tt, 0.53 LSB
against 0.25, which `signoff/pending` lists. `make test` runs the pytest
tests of the measurement package and of the model.

## 1. Block diagram

The analog path is symmetric, and only the P half is drawn.

```
VINP ── sar_sampler ──┬── TOPP ─────────────────────┐
          ▲ PARKD     │                             │
       sar_park     sar_cdac 64 32 16 8 4 2 1 + Ct  sar_comparator
          ▲ PARK      │ bottom plates                ramp P ┐
          │         7 × sar_driver ◄ VREFP VCM VREFN ramp N ┴ NAND arbiter ─► COMPP COMPN
          │           ▲                              ▲                           │
CLK START PD ─► sar_ctrl ── TRK PARK EN[6:0] DIR[6:0] CKC ◄─────────────────────┘
                   └──► D[7:0] EOC
```

| Block            | Source                        | Contents |
|------------------|-------------------------------|----------|
| sar_sampler (×2) | analog/sar_sampler.spice      | lvt transmission gate whose pfet well follows the input while tracking and whose pfet gate is lifted above DVDD while holding, top-plate clamp |
| sar_cdac (×2)    | analog/sar_cdac.spice         | 127 MIM units of 100 fF in banks 64 to 1, Ct, dummy ring (written by sar_cdac.py) |
| sar_driver (×14) | analog/sar_driver.spice       | VREFP, VREFN and VCM switches, break-before-make, slow pull-down in PD |
| sar_park         | analog/sar_park.spice         | clockless delay from PARK to PARKD, about 2 µs |
| sar_comparator   | analog/sar_comparator.spice, layout/sar_comparator.py | two voltage-to-time converters, NAND arbiter, metastability filter; drawn in common centroid |
| sar_analog       | analog/sar_analog.spice       | the leaves above and sky130_fd_sc_hd buffers at the controller |
| sar_ctrl         | rtl/sar_ctrl.sv               | twelve-cycle conversion, asynchronous PD with a two-flop release |
| sar_macro        | analog/sar_macro.spice        | pin buffers, the controller through d_cosim, sar_analog |

## 2. Pins

The macro has the pins below.

| Pin              | Direction | Description |
|------------------|-----------|-------------|
| AVDD, AVSS       | supply    | comparator supply, 1.62 to 1.98 V |
| DVDD, DVSS       | supply    | controller, driver gate logic, park delay and interface |
| VINP, VINN       | input     | differential input, ±1 V around 0.9 V |
| VREFP, VREFN     | input     | 1.4 V and 0.4 V references |
| VCM              | input     | 0.9 V common mode |
| CLK              | input     | 6 MHz conversion clock |
| START            | input     | sampled at a rising CLK edge; held high for back-to-back conversions |
| PD               | input     | power-down, asynchronous |
| D[7:0]           | output    | offset-binary result, loaded at the edge that closes cycle 11 |
| EOC              | output    | high for one cycle when D is loaded |

## 3. Results

The table below gives each row of the specification with its worst figure
over the corners at which it runs, from the CI run of 2026-12-26 at
3dc45e7 (`.ci/run` on a clean clone of main), and the project's rows on
the margin of the code rows. The datasheet (doc/datasheet.rst) gives every
figure at every corner, its source and the other project rows. The drawn
comparator's own configuration, signoff/sar_comparator.toml, ends in
SIGNOFF PASS in the same run. The macro's configuration ends in SIGNOFF
OPEN, because the gain error and analog error rows miss at ff and stand in
`signoff/pending`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| convert_typ | ≤ 1 LSB | 1 | tt | met |
| convert | ≤ 1 LSB | 1 | every corner | met |
| cycles | 12 cycles | 12 | every corner | met |
| dc_codes | ≤ 1 LSB | 1 | every corner | met |
| comp_delay | ≤ 60 ns | 26.6 | ss, −40 °C | met |
| comp_offset | σ ≤ 4 mV | 2.47 | tt, 40 samples | met |
| wake | ≤ 1 LSB | 1 | every corner | met |
| pd_current | ≤ 1 µA | 0.0039 | ff | met |
| power | ≤ 100 µW | 30.9 | tt | met |
| sndr | ≥ 47 dB | 48.96 | ss | met |
| model_agree | ≤ 1 LSB | 1 | ss | met |
| dnl (stretch) | ≤ 0.5 LSB | 0.123 | ff | met |
| comp_noise (stretch) | ≤ 1 mV | 0.353 | ff | met |
| logic_bench | 0 failures | 0 | no corner | met |
| logic_reset | 0 failures | 0 | no corner | met |
| flow_setup | ≥ 0 ns | 9.917 | slow | met |
| flow_hold | ≥ 0 ns | 0.225 | fast | met |
| flow_violations | 0 | 0 | routed | met |
| analog_error (project) | ≤ 0.5 LSB | 0.764 | ff | missed, listed |
| gain_error (project) | ≤ 0.25 LSB | 0.826 | ff | missed, listed |
| hold_leak (project) | ≤ 0.25 LSB | 0.159 | ff, 1.62 V, 500 kHz | met |

The code rows put every input 0.1 LSB inside a code edge, so an analog
error above about 1.1 LSB in the unfavourable direction fails them. Rows
and design targets that are not met stand in `signoff/pending`, which CI
prints, each with its best figure and its recorded attempts.

## 4. Run time

Each ngspice run is single-threaded, and CI runs eight at once on eight
cores. The table below gives, for each bench, the wall time of its runs
in the specification rows of the CI run above, summed over its corners
(from the times of each run's command and log files). Each run had one
core, so the wall time stands close to its CPU time. The planted faults
then took 200 s of wall time, and the drawn comparator's configuration
14 s.

| Bench | Runs | Minutes of its runs |
|---|---|---|
| model | 3 | 32.3 |
| dc8 | 3 | 22.0 |
| conv | 4 | 21.5 |
| wake | 3 | 12.8 |
| sample_dist | 3 | 8.4 |
| slow_clock | 1 | 6.3 |
| comp_memory | 3 | 5.2 |
| driver_settle | 3 | 5.0 |
| pd | 3 | 4.1 |
| power | 1 | 4.0 |
| comp_offset | 40 | 3.9 |
| model_spectrum | 1 | 3.4 |
| sampler_tau, bank_steps, comp_delay, cdac_cp, comp_noise, ctrl_reset, ctrl_bench, flow | 21 | 2.1 |

By configuration, the macro's sign-off took 1083 s of wall time for its
rows and 200 s for its faults, and the drawn comparator's 14 s. The whole
CI run took 1392 s of wall time and 140.0 CPU-minutes, within the budget
of 150 CPU-minutes but above the aim of 135 that leaves room for the
machine's own load, which has moved the same circuits by about 20 %
between runs. The CI run at 4e3fcb7, which changed documents and one
comment alone, gave the same figures in 2723 s and 287.8 CPU-minutes, over
the budget. Each transistor run took about twice its time at 3dc45e7, and
`make convert` alone took 11 minutes against 7, so that machine was
slower. Two cores would finish the run at 3dc45e7 in about 70 minutes. The
sample_dist runs limit their time step to 2 ns and driver_settle uses KLU,
which moved no figure by more than 0.005 mV or at all. The 100 fF array
and the wider sampler did not slow the whole-circuit runs. The six runs of
the eight DC inputs on the transistors (dc8 and the model bench at each
corner) still take two fifths of the total, and the shortfall against the
aim stays listed (ci_cpu_budget).

## 5. Tools and commands

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Python 3 with NumPy and pytest, a Python with the klayout module
(`$PYTHON_EXE`, python3 by default), Magic, Netgen and KLayout, Yosys,
OpenROAD and OpenSTA with the OpenROAD flow scripts under `$FLOW_HOME`,
the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off tool. Only a
last line of SIGNOFF PASS from `signoff run` is signed off. While rows
stay open it ends in SIGNOFF OPEN.

`make all` builds the controller for d_cosim, the testbench stimulus, the
comparator layout (build/layout/sar_comparator.gds) and the routed
controller (`make flow`, the stock flow on sky130_fd_sc_hd at its slow and
fast corners, into build/flow). The targets below are used while
designing.

| Target | Action |
|--------|--------|
| `make convert` | dc8 on the whole circuit at tt, about 7 CPU-minutes (a fresh clone at 6141e10) |
| `make test` | the pytest tests of sarmeas and of the model |
| `make linearity CORNER=tt` | a code-density ramp of 256 conversions a code on the model |
| `make spectrum CORNER=tt` | 8192-sample spectra on the model near Nyquist and at a quarter of it |
| `make sine CORNER=ss` | a 33-sample sine near Nyquist on the whole circuit in two runs, against the model and an ideal quantiser on the same instants, about 30 CPU-minutes |
| `make plots` | the datasheet's curves from a whole sign-off run (needs matplotlib) |

The long model records take the parameter file that the model bench
wrote at that corner, so `signoff sim signoff/oleander_sar.toml model
--corner tt` must have run first.

`.ci/run` installs what it uses, builds everything with `make all`, runs
`signoff run` on each configuration in `signoff/` (oleander_sar.toml for
the macro, sar_comparator.toml for the drawn comparator), prints
`signoff/pending` and runs `make test`. Its last line gives the wall time
and the CPU total of the run.

## 6. Files

| Folder     | Contents |
|------------|----------|
| analog/    | one SPICE subcircuit a block |
| layout/    | the comparator's klayout.db script and its picture script |
| rtl/       | the controller and its d_cosim wrapper |
| model/     | the real-number model, its testbench and the long-record script |
| flow/      | the controller's stock-flow settings, constraints and synthesis view of the clock gate |
| benches/   | ngspice testbenches, the command benches and their stimulus |
| sarmeas/   | Python measurement of codes, steps, timing, spectra, flow reports and power |
| tests/     | pytest tests, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/   | the sign-off configurations, the locked limits and the pending list |
| doc/       | datasheet, design review, crossings, model records, comparator memory, design failure notes, plots |
