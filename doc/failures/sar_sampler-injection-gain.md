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
