.. ==========================================================================
.. array_sizing.rst    array, sampler and driver sizes as built
.. ==========================================================================

Array sizing for the gain error
===============================

Each side of the DAC is an array of 100 fF units (6.92 µm square) in banks
of 64, 32, 16, 8, 4, 2 and 1 units, with a terminating capacitor Ct at the
smallest capm (1.00 µm, 2.6 fF). The transmission-gate sampler keeps its
circuit and its ratio of switch to array, so its nfet_01v8_lvt is 2 x 6 µm
and its pfet_01v8_lvt 2 x 24 µm, both at L = 0.35 µm. The
bank drivers are of size 16 12 8 6 4 2 2. With these sizes every code row
reads within 1 LSB again with its inputs off the code centres, and the gain
error at full scale is 0.52, 0.17 and 0.80 LSB at tt, ss and ff, from 0.92
and 1.27 LSB at tt and ff before. The gain_error row (0.25 LSB) is met at
ss alone and the analog_error row (0.5 LSB) at tt and ss. A bootstrapped
nfet switch on the same array, run in a scratch copy, brings both within
their rows at every corner (section 4), and is not built.

Every figure is from the schematic with the comparator extracted, run with
``signoff sim`` on one bench at a time. The built design was run at
e763bcb (33ee0c3 changes one comment of the array). The commands are
``signoff sim signoff/oleander_sar.toml BENCH --corner tt,ss,ff -j 1``
for the block benches and one corner a command for the whole-circuit
benches (dc8, conv, wake, pd, model and model_spectrum). The crossings of
section 2 add ``--at temp=125`` or ``--at temp=-40``.

1. Built sizes
--------------

The sizes are listed below beside those of fd094dc. A size that follows
the array is twice its old value, since the array's capacitance doubles.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - Item
     - fd094dc
     - Built
   * - unit, cap_mim_m3_1
     - 4.85 µm, 50 fF at tt
     - 6.92 µm, 100.0, 114.5 and 86.6 fF at tt, ss and ff
   * - banks
     - 64 32 16 8 4 2 1
     - 64 32 16 8 4 2 1
   * - Ct
     - 1.00 µm, 2.6 fF
     - 1.00 µm, 2.6 fF
   * - dummy ring
     - 52 units a side
     - 52 units a side
   * - sampler nfet XSN1, XSN2
     - 2 x 3 µm, L = 0.35 µm
     - 2 x 6 µm, L = 0.35 µm
   * - sampler pfet XSP1, XSP2
     - 2 x 12 µm, L = 0.35 µm
     - 2 x 24 µm, L = 0.35 µm
   * - pfet well estimate CWBPW
     - 10 fF
     - 20 fF
   * - pfet gate drive XOBP, XOBK1, XOBK2
     - 12, 20 and 20 µm
     - 24, 40 and 40 µm
   * - nfet gate drive XONP, XONN
     - 2 and 1 µm
     - 4 and 2 µm
   * - clamp XCL
     - 0.42 µm, L = 0.5 µm
     - unchanged
   * - driver size, banks 64 to 1
     - 8 6 4 3 2 1 1
     - 16 12 8 6 4 2 2
   * - driver pull-down XPD, L = 4 µm
     - 0.42 µm in every driver
     - 0.0525 µm a size, at least 0.42 µm (0.84 µm for bank 64)
   * - top-plate route estimate
     - 20 fF
     - 29 fF
   * - bottom-plate estimates
     - 1.5 fF a unit and 3.0 fF a bank
     - 3.0 fF a unit and 4.3 fF a bank

The sampler's other gate-lift, hold and body-switching devices and the
park delay keep their sizes. The route estimate scales with the array's
width (1.43 times). Ct stays at its minimum, because the centre of the
errors at ss and ff lies 0.40 % above zero, and taking it out would need
Ct 51 fF smaller. sar_cdac.py holds that balance as a load of 149 fF (Cp
and the held gain together at tt), which it compares with one unit.

2. Measured figures
-------------------

The gain terms of the built design are listed below. The Cp term is read
from bank_steps (the array gain from the plates, sign reversed), and the
held gain g_h is the amplitude of the held sine of sample_dist against its
0.98 V input.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term, built design
     - tt
     - ss
     - ff
   * - Cp, cdac_cp
     - 79.9 fF, 0.81 units
     - 79.7 fF, 0.72 units
     - 86.6 fF, 1.03 units
   * - Cp term, bank_steps
     - −0.126 %
     - −0.196 %
     - −0.051 %
   * - held gain g_h, sample_dist
     - +0.559 %
     - +0.341 %
     - +0.709 %
   * - held slope, sampler_hold, 0.4 to 1.4 V
     - +0.534 %
     - +0.319 %
     - +0.661 %
   * - sum
     - +0.433 %, 0.55 LSB
     - +0.145 %, 0.19 LSB
     - +0.658 %, 0.84 LSB
   * - dc8 gain_err_lsb
     - 0.52 LSB
     - 0.17 LSB
     - 0.80 LSB
   * - dc8 analog_err_lsb
     - 0.47 LSB
     - 0.14 LSB
     - 0.76 LSB

The sum of the block terms stands within 0.04 LSB of dc8 at every corner.
The held gain now sets the error: it spreads by 0.37 % from ss to ff,
while the Cp term spreads by 0.15 %.

The rows of the specification and the project are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row (limit), figure
     - tt
     - ss
     - ff
   * - dc_codes (1 LSB), dc8 max_err_lsb
     - 1
     - 1
     - 1
   * - convert (1 LSB), conv max_err_lsb
     - 1
     - 1
     - 1
   * - convert_low_supply (1 LSB), conv at 1.62 V
     - not a row
     - not a row
     - 1
   * - wake (1 LSB), err_lsb
     - 1
     - 1
     - 1
   * - bit_steps (0.25 LSB), conv step_err_lsb
     - 0.102
     - 0.139
     - 0.055
   * - bank_steps (0.25 LSB), ratio_err_lsb
     - 0.028
     - 0.017
     - 0.026
   * - gain_error (0.25 LSB), dc8
     - 0.521, missed
     - 0.174
     - 0.799, missed
   * - analog_error (0.5 LSB), dc8
     - 0.475
     - 0.140
     - 0.756, missed
   * - sample_dist (1.0 mV)
     - 0.150 mV
     - 0.758 mV
     - 0.045 mV
   * - sampler_tau (15 ns), stretch
     - 4.97 ns
     - 8.62 ns, spread 3.13 ns
     - 4.07 ns
   * - dac_settle (0.125 LSB), stretch
     - 0.019
     - 0.017
     - 0.023
   * - top_parasitic (1 unit), stretch
     - 0.81
     - 0.72
     - 1.03, missed
   * - pd_current, pd_input_current, pd_rails
     - not run
     - not run
     - 0.004 µA, 0.002 µA, 0.19 mV
   * - pd_dvdd_current (1 µA), stretch
     - not run
     - not run
     - 0.56 µA
   * - model_agree and sndr, model bench
     - sndr_tt 49.4 dB (model_spectrum)
     - not run
     - sndr 49.5 dB, agree 0 LSB

The power at 500 kS/s is 30.8 µW at tt against 100 µW (power, after
``make flow``), of which the transistors draw 18.2 µW, the references
2.7 µW and the routed controller 12.6 µW (27.4 µW in all in the CI run
at 093368a).

The power-down order holds at the crossings that the review named. In
driver_settle at ss, 125 °C and 1.62 V, bank 64 falls from VREFP to 50 mV
in 766 ns and PARKD rises 1979 ns after PARK (2.6 times). At ff and
−40 °C the figures are 200 and 2002 ns. At the three corners bank 64
falls in 380 to 407 ns against about 2 µs.

3. Findings of the review
-------------------------

The review of the plan (a bootstrapped switch on this array) gave six
findings. Their answers for the built design and for the bootstrap of
section 4 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Finding
     - Built design
     - Bootstrap, scratch
   * - 1, idle tracking has no bound, so the boost droops (serious)
     - No boost node. The transmission gate holds its drive while it tracks.
     - Droop read in a long-track run (section 4). The controller still tracks
       from wake until START, and the change that bounds it is not built.
   * - 2, gate to top plate above DVDD as tracking starts (serious)
     - The gates swing between the rails, and ONB's lift in hold (0.15 to
       0.19 V, not read again on the built sizes) stays below the 0.4 V
       bottom of the input range.
     - At most 1.68 V at ff, 1.98 V and 1.43 V at ss, 1.62 V over wake from
       the clamp, a full-scale step and power-down entry.
   * - 3, gate to bulk above DVDD while tracking (serious)
     - No node above DVDD.
     - The switch sits in an isolated p-well tied to the bottom plate of the
       boost capacitor. Gate to body at most 1.80 V at ff and 1.51 V at ss.
   * - 4, CI run time (serious)
     - dc8 at ss 7.5 CPU-minutes and sample_dist at ss 4.4 (about 10 and 7
       before).
     - sample_dist at ss 4.3 CPU-minutes, dc8 at ss 6.3.
   * - 5, power-down order at ss, 125 °C, 1.62 V (minor)
     - XPD follows the driver size, 766 ns against 1979 ns (section 2).
     - Same drivers.
   * - 6, top-plate route estimate (minor)
     - 29 fF, and Ct is set from the built bank_steps and dc8.
     - 29 fF, and Ct is set from bank_steps.

The figures for the built design come from the runs of section 2. Those
for the bootstrap come from scratch runs of section 4. Each CPU figure is
one run on a machine shared by other runs, which moves it by about 20 %.

4. Bootstrapped switch, the next step
-------------------------------------

The bootstrapped switch replaces the transmission gate, the pfet's body
switching and its gate lift in a scratch copy of e763bcb. The input
inverters, the gate request and the clamp request are kept. Its devices
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Device
     - Size
     - Purpose
   * - XSN1, XSN2
     - nfet_01v8_lvt 2 x 6 µm, L = 0.35 µm, body N
     - switch, in an isolated p-well over deep n-well
   * - XCB
     - cap_mim_m3_1 14 µm square, about 0.40 pF
     - boost capacitor, top P, bottom N
   * - XBCH
     - pfet_01v8_hvt 1.0/0.5 µm, body P
     - charges P to DVDD in hold, gate on the switch gate
   * - XBDN
     - nfet_01v8 2.0/0.15 µm
     - N to ground in hold
   * - XBIN
     - nfet_01v8_lvt 0.42/4 µm, body N
     - N to the input while tracking, slow on purpose
   * - XBON
     - pfet_01v8_hvt 4.0/0.15 µm, body P
     - P to the switch gate while tracking
   * - XXP, XXN, XXF
     - pfet_01v8_hvt 1.0, nfet_01v8 1.0, nfet_01v8_lvt 0.42 µm
     - gate of XBON, at DVDD in hold and at N while tracking
   * - XGC, XGD, XGP
     - nfet_01v8 4.0 µm twice, pfet_01v8_hvt 0.42 µm
     - gate discharge, cascoded, the midpoint held at DVDD while tracking
   * - XHP, XHN
     - 4.0 and 2.0 µm
     - hold drive, which starts the sampling edge

When tracking starts, XBON connects the charged capacitor to the gate,
which rises at once to about 0.85 DVDD while N is still at ground. N then
charges to the input through the long XBIN, more slowly than the top
plate follows, so N stays below the top plate (or at most 59 mV above
it, at ss) and the gate never stands more than the capacitor's voltage
above it. The p-well follows N, which keeps its junctions to TOP and VIN
off. This is the two-step turn-on that the review asked for, with the
second step paced by XBIN rather than by a timer.

The figures of the bootstrap are listed below. Ct is 4.05 µm (35.3 fF at
tt), set from bank_steps to centre the error.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, bootstrap
     - tt
     - ss
     - ff
   * - Cp, cdac_cp
     - 67.7 fF, 0.71 units
     - 66.2 fF, 0.60 units
     - 77.6 fF, 0.92 units
   * - Cp term with Ct 35.3 fF, bank_steps
     - +0.027 %
     - −0.033 %
     - +0.100 %
   * - held slope, sampler_hold
     - −0.065 %
     - −0.034 %
     - −0.034 %
   * - held gain, sample_dist
     - −0.039 %
     - −0.037 %
     - −0.043 %
   * - sample_dist
     - 0.013 mV
     - 0.011 mV
     - 0.019 mV
   * - sampler_tau
     - 4.60 ns
     - 5.56 ns, spread 0.04 ns
     - 4.24 ns
   * - gate above TOP, worst
     - 1.56 V
     - 1.43 V
     - 1.68 V
   * - gate above body, worst
     - 1.66 V
     - 1.51 V
     - 1.80 V
   * - discharge cascode Vds, worst
     - 1.67 V
     - 2.05 V
     - 1.06 V
   * - dc8 gain_err_lsb
     - 0.045 LSB
     - 0.105 LSB
     - 0.036 LSB
   * - dc8 analog_err_lsb
     - 0.041 LSB
     - 0.097 LSB
     - 0.035 LSB
   * - dc8 max_err_lsb
     - 0
     - 0
     - 0

The terminal voltages come from a scratch testbench of the sampler alone
on 12.86 pF through 100 Ω. It wakes from the clamp with the input at
1.37 V, takes a step from 1.37 to 0.4 V and one from 0.4 to 1.4 V, and
enters power-down from tracking. The boost capacitor holds DVDD, the
gate sits 1.38, 1.52 and 1.64 V above a 1.4 V input at ss, tt and ff, and
that drive changes by 35 to 42 mV between 0.4 and 1.4 V.

What the bootstrap still needs before it can be built:

* The controller must bound the time that the switch tracks (finding 1).
  Over a long track at 1.4 V the gate drive falls by 1.1 mV in the
  first 7 µs and then by about 0.17 V a millisecond at ff, 125 °C (10 mV
  a millisecond at tt), in a scratch run of the sampler alone, so a
  track of a few milliseconds loses much of the drive.
* The discharge cascode sees up to 2.05 V from drain to source at ss
  during the sampling edge, above the 1.62 V supply. Its drain junction
  stands at the boosted gate, up to 3.04 V at ff.
* The isolated p-well is an estimate of 30 fF to the deep n-well at DVDD.
  The kit's models give no isolated p-well, so its junction and leakage
  are estimates, and the deep n-well needs its own layout rules.
* The other rows were run on the scratch copy once, so they are not yet
  a record of the built circuit. conv reads every code exact at tt, ss
  and ff (one code 1 LSB off at ff and 1.62 V), with bit_steps at 0.003,
  0.034 and 0.046 LSB. wake reads 0 LSB at every corner. pd at ff gives
  0.004 µA on AVDD, 0.55 µA on DVDD and 0.37 mV from the rails, with the
  pd bench's well check moved to the boost capacitor's top. The power at
  tt is 29.3 µW. The model bench at ff gives 49.2 dB and model_agree
  1 LSB, at its limit, because the model reads 7 and 248 where the
  transistors now read 8 and 247. The crossings are not run.

5. Run time
-----------

The CPU time of the runs above is listed below in CPU-minutes a run,
beside the CI run at 093368a (its per-bench time over the corners divided
by its runs). The runs here shared the machine with other work, which
moves a run by about 20 %, so only a larger change is a finding.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Bench
     - CI run at 093368a
     - Built, tt ss ff
     - Bootstrap, tt ss ff
   * - dc8
     - 10.4
     - 7.4, 7.5, 6.1
     - 5.5, 6.3, 5.2
   * - sample_dist
     - 7.2
     - 4.8, 4.4, 4.8
     - 4.6, 4.3, 4.6
   * - wake
     - 6.1
     - 3.8, 3.9, 4.3
     - 3.6, 3.9, 3.1
   * - conv, a run at ff and its run at 1.62 V
     - 7.5
     - 8.9 for the two
     - 7.6 for the two
   * - bank_steps, three corners
     - not listed alone
     - 1.2
     - 1.0 with cdac_cp

Neither design is slower than that of the CI run in these runs. The sample_dist
figures at tt and ff are half of one two-corner run each. A CI total on
the built design is not measured here.
