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
| sar_sampler (×2) | analog/sar_sampler.spice      | lvt transmission gate whose pfet well follows the input while tracking, top-plate clamp |
| sar_cdac (×2)    | analog/sar_cdac.spice         | 127 MIM units of 50 fF in banks 64 to 1, Ct, dummy ring (written by sar_cdac.py) |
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

The table below gives each row of the sign-off configuration with its
figure at every corner it runs at. Every figure comes from the CI run of
2026-12-25 on a clean clone of main at 21661be (`signoff run
signoff/oleander_sar.toml`). In every bench that holds the comparator it is
simulated from its extracted layout (capacitance only), and every other
block is a schematic. The datasheet gives the figures behind these rows.

The corners are tt (1.8 V, 27 °C), ss (1.62 V, −40 °C) and ff (1.98 V,
125 °C). A dash marks a corner that the row does not run at.

| Row                | Limit           | ss          | tt        | ff        | Status |
|--------------------|-----------------|-------------|-----------|-----------|--------|
| convert_typ        | ≤ 1 LSB         | –           | 1         | –         | met |
| convert            | ≤ 1 LSB         | 1           | 1         | 1         | met |
| cycles             | 12 cycles       | 12          | 12        | 12        | met |
| dc_codes           | ≤ 1 LSB         | 1           | 1         | 1         | met |
| comp_delay         | ≤ 60 ns         | 26.6 (−40 °C), 20.4 (125 °C) | – | – | met |
| comp_offset        | σ ≤ 4 mV        | –           | 2.47, 40 samples | – | met |
| wake               | ≤ 1 LSB         | 0           | 1         | 1         | met |
| pd_current         | ≤ 1 µA          | –           | –         | 0.0039    | met |
| power              | ≤ 100 µW        | –           | 13.5, transistors only | – | open, controller power not built |
| sndr, model_agree, dnl (stretch) | as locked |  |         |           | open, model not built |
| comp_noise (stretch) | ≤ 1 mV rms    | 0.19        | 0.25      | 0.35      | met, .noise estimate |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_violations | as locked | | | | open, not built |

The project adds the rows below. The last seven are stretch rows, which
are printed and gate nothing. convert_low_supply runs conv at ff with
both supplies at 1.62 V, a crossing of the ranges.

| Row                | Limit           | ss          | tt        | ff        | Status |
|--------------------|-----------------|-------------|-----------|-----------|--------|
| bit_steps          | ≤ 0.25 LSB      | 0.115       | 0.201     | 0.304     | missed at ff |
| convert_low_supply | ≤ 1 LSB         | –           | –         | 2         | missed |
| bank_steps         | ≤ 0.25 LSB      | 0.030       | 0.049     | 0.049     | met |
| pd_input_current   | ≤ 0.1 µA        | 3.3e-6      | 8.0e-6    | 0.0011    | met |
| pd_rails           | ≤ 50 mV         | 0.10        | 0.18      | 0.20      | met |
| sample_dist        | ≤ 1.0 mV rms    | 0.78        | 0.19      | 0.08      | met |
| sampler_tau        | ≤ 15 ns         | 7.5         | 3.7       | 2.9       | met |
| top_parasitic      | ≤ 1 unit        | 1.12        | 1.30      | 1.69      | missed |
| dac_settle         | ≤ 0.125 LSB     | 0.032       | 0.033     | 0.049     | met |
| pd_dvdd_current    | ≤ 1 µA          | 0.26        | 0.32      | 27.6      | missed at ff |
| comp_delay_typ     | ≤ 40 ns         | 26.6        | 18.2      | 13.0      | met |

The drawn comparator has its own configuration, signoff/sar_comparator.toml,
which ends in SIGNOFF PASS in the same CI run: zero DRC errors in the
kit's KLayout deck and in Magic's full rules, an LVS match in netgen, and
its decision time at 1 mV within 60 ns at every corner. Rows that are not
met, and the parts not built yet, are listed in `signoff/pending`, which
CI prints.

## 4. Run time

Each ngspice run is single-threaded. The table below gives, for each bench,
its CPU time alone at tt, measured with `signoff sim
signoff/oleander_sar.toml BENCH --corner tt -j 1` on 2026-12-25 with two to
five other ngspice runs on the machine, and the wall time of all its runs
in the CI run above, where eight runs shared eight cores.

| Bench          | CPU-minutes alone at tt | All its runs in CI, minutes |
|----------------|-------------------------|-----------------------------|
| dc8            | 5.2                     | 16.5 (3 runs)               |
| conv           | 3.1                     | 10.9 (4 runs, one at the low-supply crossing) |
| wake           | 2.5                     | 10.7 (3 runs)               |
| sample_dist    | 7                       | 23.5 (3 runs)               |
| driver_settle  | not timed alone         | 6.4 (3 runs)                |
| comp_offset    | 3.2 for 40 samples      | 4.0 (40 runs)               |
| pd             | 1.5                     | 4.3 (3 runs)                |
| power          | 3.3                     | 3.1 (1 run)                 |
| sampler_tau, bank_steps, comp_delay, comp_noise, cdac_cp | under 1 each | 4.1 (17 runs) |

That CI run took 891 s of wall time and 85.3 CPU-minutes in all, the
comparator's own configuration and the planted faults included, against an
aim of 30 minutes and a budget of 100 CPU-minutes. Two cores would finish
it in about 45 minutes. The parts still to be built are budgeted below, so
that one CI run stays within 150 CPU-minutes.

| Part to be built | Budget, CPU-minutes |
|------------------|---------------------|
| model bench: block runs, model runs and dc8 on transistors, three corners | 30 |
| ctrl_bench and ctrl_reset | 2 |
| flow, slow and fast corners | 10 |
| power with the controller's OpenSTA power | 1 |
| planted model and logic faults | 10 |

## 5. Tools and commands

The project needs ngspice 45 with d_cosim, Verilator, Python 3 with NumPy
and pytest, a Python with the klayout module (`$PYTHON_EXE`, python3 by
default), Magic, Netgen and KLayout, the sky130A kit under `$PDK_ROOT`, and
`signoff`, the sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
While rows stay open it ends in SIGNOFF OPEN.

Eight DC inputs are converted on the whole circuit at the typical corner
by the command below, which runs dc8 at tt, about 5 CPU-minutes. The
comparator's layout is written to build/layout/sar_comparator.gds by
`make layout`, which `make all` includes.

```
make convert
```

and the tests of the measurement package run with

```
make test
```

`.ci/run` installs what it uses, builds the controller, the stimulus and
the layout, runs `signoff run` on each configuration in `signoff/`
(oleander_sar.toml for the macro, sar_comparator.toml for the drawn
comparator), prints `signoff/pending` and runs `make test`. Its last line
gives the wall time and the CPU total of the run.

## 6. Files

| Folder     | Contents |
|------------|----------|
| analog/    | one SPICE subcircuit a block |
| layout/    | the comparator's klayout.db script and its picture script |
| rtl/       | the controller and its d_cosim wrapper |
| benches/   | ngspice testbenches, the stimulus and its generator |
| sarmeas/   | Python measurement of codes, steps, timing and spectra |
| tests/     | pytest tests of sarmeas, and the planted faults in tests/faults/ |
| signoff/   | the sign-off configuration, the locked limits and the pending list |
| doc/       | datasheet, design review, crossings, design failure notes, plots |
