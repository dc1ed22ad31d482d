# sar_sampler: tracking time constant peaks near mid-scale at ss

The first sampler had both switch devices on fixed bodies, the nfet on
AVSS and the pfet on DVDD. At ss, -40 C, 1.62 V both sit near threshold
from 0.8 to 0.9 V with body effect, and sampler_tau read 12.9 ns at 0.9 V
against 4.9 ns at the ends (full signoff run of 2026-12-24, schematic).
Along a full-scale sine at 7/16 of the sample rate that spread gave 2.6 mV
rms of held-sample distortion at ss (sample_dist, schematic), against the
1.0 mV budget.

The pfet now sits in its own n-well (BP), which is tied to the input while
tracking and returned to DVDD while holding and in power-down. With its
body at the source the pfet conducts from about 0.8 V up at ss, so it
carries mid-scale, and it is 2 x 24 um at L = 0.5 um. The longer channel
cuts its hold leakage near a 1.4 V input at low DVDD by about ten times
against L = 0.35 um. The pfet gate driver was widened as well, because a
slow ONB edge moves the sampling instant with the input (0.79 to 0.68 mV at
ss, scratch runs with a 5 ns step).

The figures below come from `signoff sim signoff/oleander_sar.toml
sampler_tau cdac_cp --corner tt,ss,ff -j 2` and `signoff sim
signoff/oleander_sar.toml sample_dist --corner tt,ss,ff -j 2`, on the
schematic. The first-cut column is the same sample_dist deck with the
first-cut sampler put back (scratch runs).

| Corner | tau worst | tau spread | dist_mv, first cut | dist_mv, now |
|---|---|---|---|---|
| tt | 4.6 ns at 0.5 V | 2.0 ns | 0.27 | 0.40 |
| ss | 9.5 ns at 0.7 V | 5.9 ns | 2.60 | 0.67 |
| ff | 3.5 ns at 0.4 V | 1.2 ns | 0.04 | 0.14 |

The worst time constant at ss has moved to 0.7 V, where the nfet still has
its body on AVSS and the pfet is not yet on. The spread stays above the
2 ns design target, but the held-sample distortion row is met at every
corner.

With the comparator extracted, the 2 x 24 um pfet put its channel charge
on the held plates as a 2 LSB gain error (sar_sampler injection note), so
the pfet is now 2 x 12 um at L = 0.35 um with no dummies. `signoff sim
signoff/oleander_sar.toml sampler_tau --corner tt,ss,ff -j 3` then reads
3.7, 7.5 and 2.9 ns worst, with a spread of 0.67, 3.46 and 0.30 ns, and
sample_dist at ss reads 0.79 mV (schematic sampler, comparator extracted,
2026-12-25). The spread at ss stays above its 2 ns target and is listed.
