# sar_model: a short transistor sine read 1.5 dB below the model at ss

The design review found the model optimistic at ss: a coherent sine near
Nyquist on the whole circuit read about 1.2 dB less SNDR than the model,
about 1.7 mV rms of error beyond quantisation against 1.0 mV, with a
residual near the top of the range that differed between rising and
falling inputs by about 0.4 LSB.

The first record of the sine bench repeated that finding. It had 32
samples of 15 cycles (234.4 kHz, -0.5 dBFS) in two whole-circuit runs of
16 conversions each, and the model ran the same sine with its sample 0 on
the controller's TRK fall (the first version of `benches/sine_bench.py`,
before 57917e5, run on 2026-12-25 at ss with the comparator extracted and
the rest schematic).

| Record | Transistors | Model | Ideal quantiser |
|---|---|---|---|
| SNDR, dB | 46.83 | 49.94 | 48.35 |
| error beyond quantisation, mV rms | 1.68 | 0.00 | |
| residual near the top, rising less falling, LSB | 0.45 | 0.14 | |

## Cause

At ss the converter after the samplers adds little but gain, so the gap
lay in the record and in the model's sampling instant, not in the
circuit.

- Every decision of the 34 conversions went with the sign of the
  top-plate difference 2 ns before its comparator clock. The held
  difference moved by less than 0.005 LSB from 40 ns after the TRK fall to
  the MSB clock, so nothing charges the plates between sampling and the
  first decision. 30 of the 32 codes equal an ideal quantisation of the
  held difference.
- The held difference 40 ns after each TRK fall departs from a fitted sine
  by 0.743 mV rms. The model's samplers, run in a scratch script on the
  same input and instants (time constant and held-error tables of the ss
  block runs), depart by 0.737 mV.
- With 15 cycles in 32 samples, sample n + 16 is the negative of sample n,
  so the record holds 16 levels. The quantisation error of 16 levels moves
  with the instants. The ideal quantiser read 48.35 dB at the TRK falls
  taken from the table's 1 ns grid and 50.48 dB at instants 0.3 ns away,
  and the model's held samples quantised at the transistors' instants read
  51.70 dB.
- The model held each side at the TRK fall of its zero-delay controller.
  The transistors sample 1.48 ns later at the macro's TRK pin (the
  controller's bridges and buffers), and the switch opens another 0.8 to
  1.0 ns after that. The model therefore rounded a different set of
  levels.

## Fix

The bench now runs 33 samples of 16 cycles (242.4 kHz), so no sample
mirrors another. It takes the TRK falls from measures on the simulator's
time points, moves the model's sine by their mean delay, and prints the
held distortion of both beside the SNDR. The model holds each side one
aperture after the TRK fall, read at 0.4, 0.9 and 1.4 V from the new
sampler_aperture block run of the model bench: ramps of 0.5 V/us through
each level in both directions, whose held samples lag by the tracking
time constant less the aperture. The aperture is 0.84 to 0.97 ns at ss,
0.64 to 0.71 ns at tt and 0.41 to 0.49 ns at ff.

## Attempts and checks

1. The 32-sample record above, with the model on the controller's TRK
   fall.
2. 33 samples, the model with the aperture and its sine moved by the TRK
   delay read from the table's 1 ns grid (1.35 ns), the sine coherent with
   2000.00 ns: 50.78 dB on the transistors, 50.00 dB on the model,
   51.22 dB for the ideal quantiser, 4 of 33 codes apart.
3. As 2, with the TRK falls measured in the deck (1.48 ns): 50.78, 50.00
   and 51.25 dB, 4 codes apart. The measured falls came 2000.04 ns apart,
   the fixture's 166.67 ns clock, so the sine slid 0.64 ns against them
   over a run.
4. As 3, with the sine coherent with the fixture's clock (57917e5,
   `make sine CORNER=C`): 50.36 dB on the transistors, 50.13 dB on the
   model and 51.22 dB for the ideal quantiser at ss, held distortion
   0.767 mV against 0.753 mV, 4 codes apart. The table in section 6 of
   "oleander_sar real-number model" gives every corner.

Scratch runs at ss on the corner's block netlist ruled out the other
candidates:

| Run | Result |
|---|---|
| sampler_tau with a falling staircase | 4.13 to 7.53 ns from 1.4 to 0.4 V, within 0.15 ns of the rising staircase at every level |
| sampler_tau from 0.75 to 1.05 V in 25 mV steps | peak of 7.57 ns at 0.825 V, within 0.2 ns of the 0.1 V table interpolated |
| sampler_aperture with TRK through a buf_2 | aperture 0.53 to 0.66 ns, 0.3 ns less than through 50 ohm |

The transistors still hold 0.62 ns later than the model on average at ss
(attempt 4, a straight-line fit of the held difference against the
slope), and 0.67 and 0.72 ns at tt and ff, which was not traced. It is a fixed delay, which a long record does
not see, but it moves the rounding of a short one.

## On the 100 fF array

With the array of 100 fF units and the transmission gate twice as wide,
`make sine CORNER=ss` at 6141e10 read 47.54 dB on the transistors and
49.12 dB on the model (ideal 51.22 dB), and the held samples of the two
differed by 2.34 mV rms. The sampler_aperture block run still held the
50 fF array's drivers (sizes 8 to 1) and a 20 fF route, because each
block bench types out its own driver instances and this one was written
while the array was resized. With the doubled drivers and the 29 fF
route (b19eab1), the model reads 48.69 dB on the same transistor tables
(`python3 benches/sine_bench.py --tables-only` after model_spectrum at
ss), 4 codes differ instead of 9, and the held samples differ by 1.40 mV
rms. The remaining 1.15 dB is not traced. The residue before the last
decision follows the held value within the array's gain (about 0.2 % at
ss) with no dependence on the input's direction, and the plates move by
less than 0.003 LSB between the sampling instant and the MSB decision
(the sine tables read again with a scratch script), so the gap lies in
the held values. A test with the array's sampler from before the clock
range change gave 47.81 dB, so that change is not the cause. The item
stays listed (model_ss_sine).
