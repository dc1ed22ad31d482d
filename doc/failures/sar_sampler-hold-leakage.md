# sar_sampler: pfet hold leakage at fast and hot with low DVDD

While holding, the switch pfet has its gate and its n-well at DVDD. With
the input at 1.4 V and DVDD at 1.62 V its gate sits only 0.22 V above the
source, and at ff, 125 C an lvt pfet at L = 0.35 um leaks about 6 nA per
micron into TOP (operating point, schematic). The first-cut sampler (2 x
8 um) leaked 32 to 54 nA there, which drifts a held 5.5 pF plate by about
one LSB during a conversion. This corner is a crossing of the ranges and
not one of the three locked corners, where the leakage stays below
0.05 nA.

The pfet now runs at L = 0.5 um, which leaks about a tenth as much per
micron. With 2 x 24 um it leaks 6.9 nA with TOP at 0.9 V and 10.3 nA with
TOP at 0.4 V (operating point of the sampler alone at ff, 125 C, 1.62 V,
schematic), against a design target of 8 nA a side. A standard-Vt pfet
would meet it, but with its body at the source it conducts about seven
times less near 1.0 V at ss, so it would have to be several times wider
and Cp would grow. The second figure stays listed as a miss until the
crossing benches are built.

The L = 0.5 um pfet did not stay: at the width it needed, its channel
charge added 2 LSB of gain to the codes (sar_sampler injection note). The
pfet is now 2 x 12 um at L = 0.35 um, so the hold leak is back near the
first cut's. At ff, 125 C with AVDD and DVDD at 1.62 V, conv reads 6 for
the input at 8, a 2 LSB miss (`signoff sim signoff/oleander_sar.toml conv
--corner ff --at vdd=1.62 --at dvdd=1.62`, 2026-12-25). The case is kept
as the project row convert_low_supply and is listed.
