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
over the corners at which it runs, from the CI run of 2026-12-25 at
093368a (`.ci/run` on a clean clone of main). The datasheet
(doc/datasheet.rst) gives every figure at every corner, its source and
the project's own rows. The drawn comparator's own configuration,
signoff/sar_comparator.toml, ends in SIGNOFF PASS in the same run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| convert_typ | ≤ 1 LSB | 1 | tt | met |
| convert | ≤ 1 LSB | 1 | every corner | met |
| cycles | 12 cycles | 12 | every corner | met |
| dc_codes | ≤ 1 LSB | 1 | every corner | met |
| comp_delay | ≤ 60 ns | 26.6 | ss, −40 °C | met |
| comp_offset | σ ≤ 4 mV | 2.47 | tt, 40 samples | met |
| wake | ≤ 1 LSB | 1 | tt, ff | met |
| pd_current | ≤ 1 µA | 0.0039 | ff | met |
| power | ≤ 100 µW | 27.4 | tt | met |
| sndr | ≥ 47 dB | 48.92 | ss | met |
| model_agree | ≤ 1 LSB | 1 | ss | met |
| dnl (stretch) | ≤ 0.5 LSB | 0.161 | ff | met |
| comp_noise (stretch) | ≤ 1 mV | 0.353 | ff | met |
| logic_bench | 0 failures | 0 | no corner | met |
| logic_reset | 0 failures | 0 | no corner | met |
| flow_setup | ≥ 0 ns | 9.917 | slow | met |
| flow_hold | ≥ 0 ns | 0.225 | fast | met |
| flow_violations | 0 | 0 | routed | met |

Rows and design targets that are not met stand in `signoff/pending`, which
CI prints, each with its best figure and its recorded attempts.

## 4. Run time

Each ngspice run is single-threaded, and CI runs eight at once on eight
cores. The table below gives, for each bench, the wall time of its runs
in the specification rows of the CI run above, summed over its corners.
Each run had one core, so the wall time stands close to its CPU time. The
planted faults then took 178 s of wall time, and the drawn comparator's
configuration 15 s.

| Bench | Runs | Minutes of its runs |
|---|---|---|
| model | 3 | 38.4 |
| dc8 | 3 | 31.1 |
| conv | 4 | 30.1 |
| sample_dist | 3 | 21.5 |
| wake | 3 | 18.4 |
| driver_settle | 3 | 7.9 |
| pd | 3 | 6.1 |
| power | 1 | 5.2 |
| comp_memory | 3 | 3.9 |
| comp_offset | 40 | 3.5 |
| model_spectrum | 1 | 2.5 |
| sampler_tau, bank_steps, comp_delay, cdac_cp, comp_noise, ctrl_reset, ctrl_bench, flow | 20 | 4.6 |

That CI run took 1661 s of wall time and 175.0 CPU-minutes in all, against
an aim of 30 minutes and a budget of 150 CPU-minutes, so the CPU budget is
missed, and two cores would finish it in about 88 minutes. The run before
it, at 6b85068 with the same circuits, took 1696 s and 154.9 CPU-minutes,
and every run of 093368a took about 20 % longer than the same run of
6b85068, so the machine's own load moves the total by that much. The
sampler's gate lift makes each whole-circuit run about 13 % slower, and
six runs of the eight DC inputs on the transistors (dc8 and the model
bench at each corner) take a third of the total. The miss is listed in
`signoff/pending` (ci_cpu_budget).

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
