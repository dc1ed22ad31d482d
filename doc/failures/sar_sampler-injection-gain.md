# sar_sampler: channel charge of a wide switch read as gain

The second sampler had its pfet body switched to the input while tracking,
no charge-injection dummies and a pfet of 2 x 24 um at L = 0.5 um, which
met the held-sample distortion row at every corner (0.40, 0.67 and
0.14 mV at tt, ss and ff). With the comparator extracted, conv at tt read
253, 2, 249 and 6 for inputs at the centres of 251, 4, 247 and 8, a
2 LSB miss of convert_typ (`signoff sim signoff/oleander_sar.toml conv
--corner tt`, 2026-12-25).

Both switch devices leave more channel charge on TOP when they open the
higher the input: the pfet carries more charge as the input rises, and the
nfet less of its negative charge. Half of 24 um2 of gate at about 1 V of
drive on a 6.4 pF plate is about 2 % of the input, so the held difference
grew by about 16 mV at full scale. The distortion bench fits a sine of free
amplitude, so it did not see this gain. A half-size dummy cancels the
charge, but it is on while holding and adds about as much to Cp, which
gives the same gain error through the DAC.

Three smaller switches were run at tt (conv) and ss (sample_dist), all
with the body switched, on the same day:

| Switch | Dummies | conv codes at tt | Worst DAC step, LSB | dist_mv at ss |
|---|---|---|---|---|
| first cut, pfet body on DVDD | yes | 252 3 248 7 | 0.497 | 2.60 |
| pfet 2 x 8 um, L = 0.35 um | yes | 252 3 248 7 | 0.497 | 1.33 |
| pfet 2 x 8 um, L = 0.35 um | no | 252 3 248 7 | 0.180 | 1.33 |
| pfet 2 x 12 um, L = 0.35 um | no | 252 3 248 7 | 0.201 | 0.79 |
| pfet 2 x 16 um, L = 0.35 um | no | 252 3 248 7 | 0.222 | 0.54 |

The pfet is now 2 x 12 um at L = 0.35 um with no dummies, which keeps the
distortion row with some margin at ss and adds the least gain. The shorter
channel leaks more in hold at the fast, hot and low-supply crossing, which
is listed.

## On the 100 fF array

The array's unit doubled to 100 fF, and the transmission gate doubled
with it (nfet 2 x 6 µm, pfet 2 x 24 µm), so the held gain stays where it
was: +0.559, +0.341 and +0.709 % at tt, ss and ff from sample_dist, with
the held distortion at 0.150, 0.758 and 0.045 mV. It is now the larger
part of the gain error, which dc8 reads as 0.52, 0.17 and 0.80 LSB
(`signoff sim signoff/oleander_sar.toml sample_dist --corner tt,ss,ff
-j 1` and `signoff sim signoff/oleander_sar.toml dc8 --corner tt`, and ss
and ff, at e763bcb). A gate of half the width would halve the held gain,
but the distortion goes with about the inverse 1.3 power of the pfet
width (the table above), which predicts about 1.9 mV at ss against the
1.0 mV row. That gate was not run.

A bootstrapped nfet_01v8_lvt switch of 2 x 6 µm with no pfet was run in a
scratch copy of e763bcb. Its gate follows the input, so its channel
charge no longer does. The figures are listed below.

| Sampler on the 100 fF array | Held gain, tt ss ff | Distortion at ss | dc8 gain error, tt ss ff |
|---|---|---|---|
| transmission gate, built | +0.559 +0.341 +0.709 % | 0.758 mV | 0.52 0.17 0.80 LSB |
| bootstrapped nfet, Ct 35.3 fF, scratch | −0.039 −0.037 −0.043 % | 0.011 mV | 0.045 0.105 0.036 LSB |

The bootstrap is not built. What it still needs is listed in Array
sizing for the gain error, section 4.
