.. ==========================================================================
.. model_records.rst    figures of the real-number model
.. ==========================================================================

oleander_sar real-number model
==============================

sar_model is a real-number SystemVerilog model of the analog path (both
samplers, both arrays with their drivers, the comparator). It runs in
Icarus with the unchanged controller, sar_ctrl, and takes its parameters
from block runs at one corner. The model bench makes those runs, converts
the eight DC inputs of dc8 on the transistors and on the model, and runs
a sine and a ramp on the model. Every figure below comes from the model
unless it is marked as a transistor figure, and every transistor figure
comes from the schematic with the comparator simulated from its extracted
layout.

1. Model
--------

Each effect of the model and the run that sets it are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Effect
     - Model
     - Source
   * - tracking
     - first-order RC per side, time constant interpolated in the input
       level from eleven points, 0.4 to 1.4 V
     - sampler_tau deck
   * - held error
     - held top plate less its input, added per side at the TRK fall and
       interpolated in the input level from six points, 0.4 to 1.4 V
     - sampler_hold deck
   * - sampling noise
     - kT/C of the whole top plate at the TRK fall, seeded
     - corner temperature, array run
   * - arrays
     - bank and Ct capacitances as measured, Cp averaged over the input
       range, each unit drawn with the kit's MIM mismatch (seed 1)
     - cdac_cp deck with one line per bank
   * - drivers
     - dead time, then exponential settling of each bottom plate
     - driver_settle circuit, bank 64 steps to VREFN and VREFP
   * - aperture
     - each side holds its input one aperture after the TRK fall,
       interpolated in the input level from three points, 0.4, 0.9 and
       1.4 V
     - sampler_aperture deck
   * - comparator
     - offset, Gaussian noise per decision (seeded) and decision time
       interpolated in log \|Vd\|. A decision due after CKC falls is
       dropped, so both outputs stay low and the controller reads 0.
     - comp_offset, comp_noise and comp_delay decks at the corner

The held error is the channel charge that the opening switch leaves on
the top plate. Both switch devices leave more of it the higher the input,
so the error grows with the input and reads as a gain in the difference of
the two sides. The sampler_hold deck runs one sampler with its array, its
drivers at VCM and the comparator. It tracks each of six DC levels for
300 ns and reads TOP less VIN 30 to 40 ns after TRK falls. Because the
table comes from the sampler in the corner's netlist, a change of the
switch devices reaches the model without a change of the model.

The switch opens a little after TRK falls, through the sampler's gate
logic. The sampler_aperture deck runs the same circuit with a ramp of
0.5 V/us through each of its three levels, once rising and once falling,
with the comparator clocked until 83 ns before each TRK fall as in a
conversion, and reads the held sample 30 to 40 ns after TRK falls. The held sample
lags the input at the TRK fall by the tracking time constant less the
aperture, so half the difference of the two ramps over the slope gives
the lag, and the model bench takes the aperture as the time constant less
that lag. A fixed aperture only delays the record, but it decides which
levels a short record rounds.

The sampler_hold deck also clocks the comparator once 83 ns after each
TRK fall and reads what the pulse leaves on TOP. Each comparator half has its own input
device, ramp and tail, so its kick depends on its own top plate only, and
the part common to both sides cancels in the difference. The kick is left
out of the model. At tt each pulse moves TOP by −0.35 to −0.39 mV from
0.6 to 1.4 V and by −1.1 mV at 0.4 V, so the difference keeps at most
the spread (kick_spread_mv, 0.76 mV), which is 0.1 LSB. It arises only
while one top plate is near 0.4 V, that is at the first decision of an
input near either end of the range.

2. Bench figures
----------------

The figures below come from `signoff sim signoff/oleander_sar.toml model
--corner C -j 1`, run for tt, ss and ff one after the other on 2026-12-25
at b96f3f2. The sine has 1024 samples of 511 cycles at −0.5 dBFS
(249.5 kHz), and the ramp 32 conversions a code. The held errors are
those of one side, TOP less VIN, from the sampler_hold deck.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - sndr_db
     - 49.426
     - 48.840
     - 49.225
   * - agree_lsb
     - 0
     - 1
     - 0
   * - dnl_lsb
     - 0.124
     - 0.088
     - 0.162
   * - inl_lsb
     - 0.102
     - 0.139
     - 0.138
   * - transistor codes of dc8
     - 7 39 72 104 151 183 216 248
     - 7 40 72 104 151 183 215 248
     - 7 39 71 104 151 184 216 248
   * - model codes of dc8
     - 7 39 72 104 151 183 216 248
     - 7 40 72 104 151 183 215 247
     - 7 39 71 104 151 184 216 248
   * - held error at 0.4 V, mV
     - 0.62
     - 0.52
     - 1.39
   * - held error at 0.8 V, mV
     - 1.92
     - 0.83
     - 3.66
   * - held error at 1.4 V, mV
     - 4.99
     - 3.25
     - 7.50
   * - hold_spread_mv
     - 4.369
     - 2.763
     - 6.111
   * - kick_spread_mv
     - 0.762
     - 0.445
     - 0.016
   * - offset_mv
     - 0.1
     - 0.0
     - 0.1
   * - noise_mv
     - 0.254
     - 0.187
     - 0.353
   * - cp_units (worst of 0.4, 0.9, 1.4 V)
     - 1.298
     - 1.117
     - 1.688
   * - Cp mean, fF
     - 63.4
     - 63.9
     - 69.2
   * - unit, fF
     - 50.0
     - 57.9
     - 42.8
   * - unit mismatch, %
     - 0.577
     - 0.577
     - 0.577
   * - tracking tau, worst, ns
     - 3.70
     - 7.51
     - 2.90
   * - tracking tau spread, ns
     - 0.67
     - 3.46
     - 0.30
   * - driver tau, ns
     - 3.03
     - 4.35
     - 2.20
   * - driver dead time, ns
     - 1.02
     - 2.14
     - 0.62
   * - decision at 0.1 mV, ns
     - 18.6
     - 35.2
     - 13.2
   * - decision at 2 mV, ns
     - 18.1
     - 26.3
     - 12.9
   * - decision at 1 V, ns
     - 9.9
     - 15.7
     - 7.2
   * - CPU, minutes
     - 9.48
     - 9.69
     - 9.44

The CPU time is that of the bench's own processes, with one other ngspice
run on the machine. The transistor dc8 takes about 7 of those minutes and
the model about 0.8. The sampler_hold deck took 42 CPU-seconds at tt when
run alone on the corner's header, and 45 s of wall time within the ff run. Run on its own
(`signoff sim signoff/oleander_sar.toml model --corner tt -j 1` at
3068ef9) the bench took 11.9 CPU-minutes at tt before the held error was
added, of which dc8 took 9.3. The dc8 bench alone took 10.0 CPU-minutes
at tt on the same day (`signoff sim signoff/oleander_sar.toml dc8
--corner tt -j 1`), so the whole-circuit run, not the block runs or the
model, sets the bench's time.

3. Long records
---------------

The records below run the model on the parameter file that the model bench
wrote at the corner, with `make linearity CORNER=tt` and `make spectrum
CORNER=tt` (and ss), after the bench run at c98ee86. They were made before
the held error was added, and section 5 gives the tt linearity record with
it. The linearity record
is a ramp over ±1.02 V with 256 conversions a code. The spectrum records
have 8192 samples.

The results are given below, all met against the rows of the bench (SNDR
at least 47 dB, DNL at most 0.5 LSB).

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Record
     - tt
     - ss
   * - DNL, worst, LSB (code)
     - 0.058 (63)
     - 0.065 (191)
   * - INL, worst, LSB (transition)
     - 0.095 (52)
     - 0.090 (55)
   * - missing codes
     - 0
     - 0
   * - SNDR at 249.8 kHz, −0.5 dBFS, dB
     - 49.18
     - 48.82
   * - SNDR at 249.8 kHz, −6 dBFS, dB
     - 43.81
     - 43.73
   * - SNDR at 62.3 kHz, −0.5 dBFS, dB
     - 49.19
     - 49.26
   * - SNDR at 62.3 kHz, −6 dBFS, dB
     - 43.83
     - 43.76

At ss the SNDR near Nyquist is 0.44 dB below that at 62.3 kHz, because the
tracking time constant spreads by 3.5 ns over the input range there, and a
moving input lags by a different time at each level. At tt, with a spread
of 0.7 ns, the two frequencies agree within 0.02 dB.

4. Planted fault
----------------

The fault bank64_short types bank 64 of the array out with 60 units. It was
applied to a copy of the project at b96f3f2 and the model bench run there
with `signoff sim signoff/oleander_sar.toml model --corner tt -j 1` on
2026-12-25. The array run read 60.000 units for bank 64, and the model
then gave the figures below, so sndr_tt fails as it must.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - without the fault
     - with the fault
   * - sndr_db
     - 49.426
     - 33.840
   * - dnl_lsb
     - 0.124
     - 1.000
   * - inl_lsb
     - 0.102
     - 3.968
   * - missing codes
     - 0
     - 6
   * - agree_lsb
     - 0
     - 0

The transistors and the model with the fault both read 7 38 69 101 154 186
217 248 for the eight dc8 inputs.

The sndr_tt row and its fault now read the bench model_spectrum, the same
bench with its block runs and model runs but without the transistor dc8,
which took most of the 11 CPU-minutes of each rerun. On a copy with that
change (093368a) with the fault applied, `signoff sim
signoff/oleander_sar.toml model_spectrum --corner tt -j 1` read 33.847 dB
(49.519 dB without it, as the full model bench of the CI run) in 2.5
CPU-minutes, on 2026-12-25.

5. Held error
-------------

Before the held error was added, the model read one or more dc8 inputs
one code nearer mid-scale than the transistors at every corner. The table
below compares the model without and with the held error on the same
block runs, those of section 2. The figures without it come from the
parameter files of those runs with the hold lines removed, run through
the same model executable with the bench's dc8, sine and ramp settings,
and they equal the bench figures at c98ee86.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt, without
     - tt, with
     - ss, without
     - ss, with
     - ff, without
     - ff, with
   * - agree_lsb
     - 1
     - 0
     - 1
     - 1
     - 1
     - 0
   * - sndr_db
     - 49.263
     - 49.426
     - 48.938
     - 48.840
     - 49.343
     - 49.225
   * - dnl_lsb
     - 0.086
     - 0.124
     - 0.085
     - 0.088
     - 0.121
     - 0.162
   * - inl_lsb
     - 0.113
     - 0.102
     - 0.109
     - 0.139
     - 0.144
     - 0.138
   * - model codes of dc8
     - 8 40 72 104 151 183 215 247
     - 7 39 72 104 151 183 216 248
     - 8 40 72 104 151 183 215 247
     - 7 40 72 104 151 183 215 247
     - 7 40 72 104 151 183 215 248
     - 7 39 71 104 151 184 216 248

With 32 conversions a code the ramp resolves DNL to about 1/32 LSB, so
the changes of dnl_lsb above are within its reach. The long linearity
record at tt (`make linearity CORNER=tt` on the parameter file of the tt
run of section 2) reads a worst DNL of 0.067 LSB (code 64) and a worst INL
of 0.090 LSB (transition 73) with the held error, against 0.058 LSB
(code 63) and 0.095 LSB (transition 52) on the same file with the hold
lines removed, with no missing code in either. The spectrum records at tt (`make
spectrum CORNER=tt` on the same two files) read the SNDR below.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Record
     - without
     - with
   * - SNDR at 249.8 kHz, −0.5 dBFS, dB
     - 49.18
     - 49.52
   * - SNDR at 249.8 kHz, −6 dBFS, dB
     - 43.81
     - 44.09
   * - SNDR at 62.3 kHz, −0.5 dBFS, dB
     - 49.19
     - 49.53
   * - SNDR at 62.3 kHz, −6 dBFS, dB
     - 43.83
     - 44.10

The gain that the held error adds (about 0.4 % at tt) accounts for only
0.04 dB of the 0.3 dB rise. The rest was not traced, so the records with
the held error are not read as a better converter. Each row of section 2
is judged on the bench's own 1024-sample sine.

At ss the model still reads 247 where the transistors read 248. A sweep of
the model's input in steps of 0.05 LSB puts its 247 to 248 transition
0.1 LSB above the centre of 247, so 0.8 mV more of differential error
would close the gap. The held error barely drifts after the sample: a
4 us run of the same sampler, array, drivers and idle comparator at ss with the hold read
from 5 ns to 1.6 us after the TRK fall moved it by less than 0.01 mV at
0.4 V and by 0.17 mV at 1.4 V, so the read at 30 to 40 ns stands for the
whole conversion. Adding the comparator kick of section 1 per CKC pulse,
as a trial on the same parameter files, changed no dc8 code at tt or ss
and moved sndr_db by 0.03 dB, so it was not kept.

6. Sine on the transistors
--------------------------

`make sine CORNER=C` runs model_spectrum at the corner for its block
runs, parameter file and model executable, then a coherent sine of 33
samples and 16 cycles (242.4 kHz, −0.5 dBFS) on the whole circuit in two
simulations at once, of 17 and 18 conversions over different stretches of
the sine, each opening with a conversion that is dropped. One sample sits
1.6 LSB above mid-scale on the falling slope. The model runs the same
sine with its phase moved by the delay of the transistors' TRK falls,
which the deck measures on the simulator's own time points, and an ideal
8-bit quantiser reads the source at those TRK falls. The bench is not part
of the sign-off run.

The bench prints the three SNDR figures, the error beyond quantisation
(each record's departure from its own fitted sine, in quadrature less the
ideal quantiser's), the held distortion of the top-plate difference 40 ns
after each TRK fall, each decision whose sign disagrees with the top-plate
difference 2 ns before its comparator clock (wrong_decisions, counted
above 0.1 LSB), and the residuals of rising and falling samples. The
table below gives the figures of `make sine CORNER=C` at commit 57917e5,
run on 2026-12-25 with the transistor figures from the comparator
extracted and the rest schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss
     - tt
     - ff
   * - SNDR, transistors, dB
     - 50.357
     - 50.363
     - 49.354
   * - SNDR, model, dB
     - 50.125
     - 50.363
     - 49.390
   * - SNDR, ideal quantiser, dB
     - 51.220
     - 51.220
     - 51.220
   * - error beyond quantisation, transistors, mV rms
     - 0.886
     - 0.892
     - 1.384
   * - error beyond quantisation, model, mV rms
     - 1.004
     - 0.892
     - 1.370
   * - codes that differ, model against transistors
     - 4
     - 0
     - 3
   * - held distortion, transistors, mV rms
     - 0.767
     - 0.153
     - 0.014
   * - held distortion, model, mV rms
     - 0.753
     - 0.164
     - 0.072
   * - held residual near the top, rising, transistors, LSB
     - 0.087
     - 0.016
     - 0.001
   * - held residual near the top, falling, transistors, LSB
     - −0.077
     - −0.013
     - −0.000
   * - held residual near the top, rising, model, LSB
     - 0.087
     - 0.018
     - 0.005
   * - held residual near the top, falling, model, LSB
     - −0.076
     - −0.015
     - −0.004
   * - code residual near the top, rising less falling, transistors, LSB
     - 0.068
     - 0.075
     - 0.041
   * - wrong_decisions
     - 0
     - 0
     - 0
   * - TRK delay, ns
     - 1.143
     - 0.868
     - 0.742
   * - CPU of the sine bench, minutes
     - 25.84
     - 27.24
     - 25.86
   * - model, 1024 samples (model_spectrum), dB
     - 48.872
     - 49.526
     - 49.307
   * - CPU of model_spectrum, minutes
     - 3.22
     - 3.38
     - 3.34

The held distortion of the model agrees with that of the transistors
within 0.06 mV rms at every corner, and the direction of the input
changes the held residual near the top of the range by the same amount in
both (0.16 LSB at ss, rising less falling). No decision went against the
top-plate difference, and in the first record at ss the plates moved by
less than 0.005 LSB from 40 ns after TRK falls to the MSB clock, so the
comparator adds no error that the model lacks, and nothing in the
comparator or the controller was changed.

Each figure of 33 samples carries the rounding of 33 levels. A change of a
fraction of a nanosecond in the instants, or of a fraction of a percent in
gain, moves an ideal quantiser by more than 1 dB on such a record, and the
transistors hold 0.6 to 0.7 ns later than the model at every corner (a
straight-line fit of the held difference against the slope), which was
not traced. The ideal quantiser's figure at these instants lies 1.8 dB
above its long-record value of 49.4 dB. The model's SNDR lies within
0.23 dB of the transistors' at every corner, and the transistors' within
0.86 dB of the ideal quantiser's at ss and tt. At ff both lie 1.8 to 1.9 dB
below it with held samples that carry almost no distortion (0.014 and
0.072 mV), so the gap there is the rounding of the conversion's gain on
this record. On 1024
samples the model reads 48.872, 49.526 and 49.307 dB at ss, tt and ff.
The held distortion of the transistors at ss, 0.767 mV, taken in
quadrature with the quantisation of an ideal 8-bit converter, gives
48.95 dB.

The failure note "sar_model: a short transistor sine read 1.5 dB below
the model at ss" holds the first record, of 32 samples, which read
46.83 dB on the transistors against 49.94 dB on the model, and the scratch
runs that ruled out a tracking lag that depends on the input's direction.
