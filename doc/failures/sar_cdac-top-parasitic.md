# sar_cdac: top-plate parasitic above one unit

Cp is everything on TOP but the banks, and the aim is Cp + Ct of one unit.
Five attempts are recorded, each measured with cdac_cp. The first two
simulate the schematic comparator and the others the extracted one.

| Attempt | Change | Cp at tt | Cp at ss | Cp at ff | Code 247 error, worst |
|---|---|---|---|---|---|
| 1 | first cut, full signoff run of 2026-12-24 | 92 fF, 1.85 units | 1.55 units | 2.17 units | 0.93 LSB at ff |
| 2 | dummies removed, body-switched pfet sampler | 58 fF, 1.18 units | 1.05 units | 1.54 units | 0.49 LSB at ff |
| 3 | Ct chosen with the comparator extracted | 68 fF, 1.38 units | 1.22 units | 1.77 units | 0.70 LSB at ff |
| 4 | 100 fF unit, transmission gate and drivers twice as wide, 29 fF route | 80 fF, 0.81 units | 0.72 units | 1.03 units | 0.80 LSB at ff (dc8 gain error) |
| 5 | as 4 with a bootstrapped nfet switch, scratch | 68 fF, 0.71 units | 0.60 units | 0.92 units | 0.11 LSB at ss (dc8 gain error, scratch) |

In attempt 1 the sampler with its dummies was about 49 fF, the comparator
gate about 24 fF and the top-plate wiring 20 fF. Most of the sampler share
was the dummies, which are on while holding, so their channels sit on TOP
(about 3.8 fF per micron of width). The differential array cancels most of
the injected charge without them (sample_dist at tt rose from 0.25 to
0.30 mV with the first-cut switch and no dummies, scratch runs with a 5 ns
step). In attempt 2
the switch itself adds about 14 fF (2 x 2 um nfet, 2 x 24 um pfet at L =
0.5 um), and the comparator gate and wiring remain at 44 fF, 0.88 units on
their own. The figures of attempt 2 come from `signoff sim
signoff/oleander_sar.toml sampler_tau cdac_cp --corner tt,ss,ff -j 2`.

Ct stays at the smallest capm, since Cp is above one unit less that
capacitor. sar_cdac.py takes the measured Cp at tt (`--cp-ff`) and sizes Ct
to close the unit once Cp falls below 47.4 fF.

In attempt 3 the comparator is simulated from its extracted layout
(`signoff sim signoff/oleander_sar.toml cdac_cp --corner tt,ss,ff -j 1`
after the sampler change, 2026-12-25). Its input gate and the wiring of the
drawn pair add about 10 fF, so Cp is 68 to 73 fF and lies above one unit
at every corner. Ct therefore stays at the smallest capm, and the gain
error at code 247 is 0.40, 0.25 and 0.70 LSB at tt, ss and ff. The
bank_steps bench reads the same array gain from the plates (-0.327 % at
tt against 0.333 % from cdac_cp).

Closing the gap with the unit size alone needs Cp + Ct of one unit at ff,
where the unit shrinks to 0.86 of its tt value while Cp does not. About
54 fF of Cp (comparator, its wiring and the top-plate route) stays fixed,
and the switch, about 14 fF at a 50 fF unit, must widen with the array to
hold the held-sample distortion. That asks for a unit near 100 fF at tt, a
12.8 pF array with switches, drivers and VCM switches of twice the width.
This is a change of the plan's 50 fF unit, with its own review, and is not
built. The top_parasitic stretch row and the bit_steps row stay listed with
their best figures.

With the controller's ignored comparator evaluation in cycle 1 (the
tracking memory note), the MSB step no longer carries the recharge of the
comparator's source nodes, and the worst DAC step error in a conversion at
ff fell to 0.205 LSB, so bit_steps is met (`signoff sim
signoff/oleander_sar.toml conv --corner ff -j 2` at 242a975, 2026-12-25,
comparator extracted). Cp itself is unchanged, and top_parasitic stays
missed.

Attempt 4 is the built array. Each side is 127 units of 100 fF (6.92 µm
square, and 100.0, 114.5 and 86.6 fF at tt, ss and ff), the transmission
gate keeps its ratio to the array (nfet 2 x 6 µm, pfet 2 x 24 µm), the
drivers are of size 16 12 8 6 4 2 2 and the top-plate route estimate
grows with the array's width from 20 to 29 fF. Cp is 79.9, 79.7 and 86.6
fF at tt, ss and ff, so the fixed part (comparator and route) is a
smaller share of the unit and the spread of Cp in units falls from 0.55
(attempt 3) to 0.31. Ct stays at the smallest capm, because the
sampler's held gain (+0.56, +0.34 and +0.71 % from sample_dist) adds to
the Cp term (−0.13, −0.20 and −0.05 % from bank_steps) and puts the
centre of the error above zero. dc8 reads a gain error of 0.52, 0.17 and
0.80 LSB at tt, ss and ff (0.92 and 1.27 LSB at tt and ff before), and
top_parasitic is met at tt and ss and missed by 0.03 units at ff. The
commands were `signoff sim signoff/oleander_sar.toml cdac_cp --corner
tt,ss,ff -j 1`, the same for bank_steps and sample_dist, and `signoff
sim signoff/oleander_sar.toml dc8 --corner tt` (and ss, ff) at e763bcb.

Attempt 5 is the next step, in a scratch copy of e763bcb with the
transmission gate replaced by a bootstrapped nfet_01v8_lvt switch of 2 x
6 µm (Array sizing for the gain error, section 4). With the pfet gone Cp
falls to 67.7, 66.2 and 77.6 fF, and the switch's held slope is −0.065,
−0.034 and −0.034 % (sampler_hold). Ct then rises to 4.05 µm (35.3 fF at
tt) to centre the error, and bank_steps reads a Cp term of +0.027,
−0.033 and +0.100 % with it, which with the held slope predicts −0.05,
−0.09 and +0.08 LSB at full scale. dc8 on this copy reads −0.045,
−0.105 and +0.036 LSB with every code exact (`signoff sim
signoff/oleander_sar.toml dc8 --corner tt`, and ss and ff, in the copy).
