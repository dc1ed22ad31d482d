# sar_cdac: top-plate parasitic above one unit

Cp is everything on TOP but the banks, and the aim is Cp + Ct of one unit.
Two attempts are recorded, both measured with cdac_cp on the schematic.

| Attempt | Change | Cp at tt | Cp at ss | Cp at ff | Code 247 error, worst |
|---|---|---|---|---|---|
| 1 | first cut, full signoff run of 2026-12-24 | 92 fF, 1.85 units | 1.55 units | 2.17 units | 0.93 LSB at ff |
| 2 | dummies removed, body-switched pfet sampler | 58 fF, 1.18 units | 1.05 units | 1.54 units | 0.49 LSB at ff |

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

Closing the gap with the unit size alone needs Cp + Ct of one unit at ff,
where the unit is 43 fF and Cp 63 to 66 fF. That asks for a unit of about
78 fF at tt before the switch widens with the array. The held-sample
distortion scales with the array at a fixed switch, so the switch must
widen in proportion, and the unit then settles near 90 fF at tt, an
11.5 pF array. The drivers, their settling and the comparator kickback were sized
for 50 fF units, so this is left for the third attempt, after the
comparator is extracted. The top_parasitic row stays listed as a miss.
