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
pfet went back to 2 x 12 um at L = 0.35 um, so the hold leak was back near
the first cut's. At ff, 125 C with AVDD and DVDD at 1.62 V, conv then read
6 for the input at 8, a 2 LSB miss (`signoff sim signoff/oleander_sar.toml
conv --corner ff --at vdd=1.62 --at dvdd=1.62`, 2026-12-25). The case is
the project row convert_low_supply.

## Attempts at convert_low_supply

The miss comes from two effects of the same size. Both switch devices put
more channel charge on TOP the higher the input, which widens the sampled
difference by about 0.75 LSB at the ends, and the pfet leak into the plate
on the 1.37 V side adds about 0.7 LSB more over the conversion of code 8.
Conv reads 7 there only while the top-plate difference before the last
decision stays above zero. A longer pfet trades one effect for the other,
so the built fix leaves the switch alone and lifts its gate while holding.

A standard-Vt or high-Vt switch pfet was rejected on operating points
alone. With its body at the source and 10 mV across, a 12 um standard-Vt
pfet at L = 0.35 um conducts 1.8 uS at 0.9 V at ss, -40 C, 1.62 V, against
757 uS for the lvt pfet and 48 uS for one 3 um nfet, so nothing would carry
the input from 0.8 to 1.0 V. Its hold leak is below 1 pA.

Each attempt is listed below with the whole-circuit conv run at the
crossing (`signoff sim signoff/oleander_sar.toml conv --corner ff --at
vdd=1.62 --at dvdd=1.62 -j 1`, 2026-12-25), schematic sampler with the
comparator extracted. Attempts 3 to 5 ran in scratch copies of the
worktree with only the switch pfet changed. The leak is that of one
sampler holding 1.367 V with TOP at 0.9 V at ff, 125 C, DVDD 1.62 V, from
an operating point (attempt 6 from a transient of the sampler alone on a
6.5 pF plate), both scratch ngspice decks on the schematic. The gain is the sampled difference less the input
difference for the input at 8. The residue is the top-plate difference
before the last decision of that conversion.

| Attempt | Switch pfet | Leak, nA | Gain, LSB | Codes (251, 4, 247, 8) | Residue, LSB | Step error, LSB |
|---|---|---|---|---|---|---|
| 2 | lvt 2 x 12 um, L = 0.35 um | 21.7 | 0.75 | 251, 3, 248, 6 | -0.27 | 0.349 |
| 3 | lvt 2 x 14 um, L = 0.40 um | 7.6 | 0.96 | 252, 3, 248, 6 | -0.18 | 0.343 |
| 4 | lvt 2 x 12 um, L = 0.45 um | 2.7 | 0.92 | 252, 3, 248, 6 | -0.01 | 0.325 |
| 5 | lvt 2 x 12 um, L = 0.40 um | 6.5 | 0.84 | 252, 3, 248, 6 | -0.01 | 0.329 |
| 6 | attempt 2 with its gate lifted in hold | 1.4 | 0.73 | 252, 3, 248, 7 | +0.21 | 0.321 |

Attempts 3 to 5 cut the leak by 3 to 8 times, and each read 6 for the
input at 8 because the longer channel added its own gain. They were not
run further.

## The gate lift

Attempt 6 keeps the 2 x 12 um pfet at L = 0.35 um. About 20 ns after the
switch opens, a high-Vt pfet in series with the ONB pull-up turns off
slowly, so ONB floats and the part of its channel charge that stays on ONB
lifts it 0.15 to 0.19 V above DVDD (0.17 V at ff, 125 C, 1.62 V). With the
gate that much above DVDD, the lvt pfet leaks about fifteen times less
(drift of a held 6.5 pF plate from 3.3 to 0.22 mV/us, sampler alone). The
lift never reaches other logic, ON is taken from a copy of ONB, and the
ONB pull-down has a cascode.

Two versions were dropped on the way. A 27 fF kick capacitor on ONB lifted
it by 0.5 V, which at 1.98 V puts 2.5 V on the gate, and without a floor a
floating ONB sank to 3 mV in a static hold at ff, 125 C, where cdac_cp read
2.12 units of Cp. A diode-connected high-Vt pfet now holds ONB within 0.4
to 0.7 V of DVDD in a hold that outlasts a conversion, and a series pfet
switches it off while tracking, where it drew 44 uA at ss.

The built sampler was run once at each named corner on 2026-12-25
(schematic sampler, comparator extracted), with the commands
`signoff sim signoff/oleander_sar.toml BENCH --corner C -j 1`. The results
are listed below.

| Bench | Corner | Figure before | Figure now | Row |
|---|---|---|---|---|
| conv | tt | codes 252, 3, 248, 7, step 0.201 LSB | codes 252, 3, 248, 7, step 0.201 LSB | met |
| conv | ss | codes 252, 3, 248, 7, step 0.115 LSB | codes 252, 3, 248, 7, step 0.115 LSB | met |
| conv | ff | codes 252, 3, 248, 7, step 0.304 LSB | codes 252, 3, 248, 7, step 0.304 LSB | met, bit_steps missed as before |
| conv | ff, 1.62 V | codes 251, 3, 248, 6 | codes 252, 3, 248, 7 | convert_low_supply met |
| sample_dist | tt, ss, ff | 0.79 mV at ss | 0.17, 0.76, 0.02 mV | met |
| sampler_tau | tt, ss, ff | 3.7, 7.5, 2.9 ns | 3.7, 7.5, 2.9 ns | met |
| cdac_cp | tt, ss, ff | 1.30, 1.12, 1.69 units | 1.30, 1.12, 1.69 units | top_parasitic missed as before |
| bank_steps | ff | | 0.049 LSB | met |
| pd | ff | input 0.0011 uA, rails 0.20 mV, DVDD 27.6 uA | input 0.0011 uA, rails 0.20 mV, DVDD 28.6 uA | met, pd_dvdd_current missed as before |
| wake | tt | codes 19, 128, 236 | codes 19, 128, 236 | met |
| dc8 | tt | | 1 LSB (codes 7, 39, 72, 104, 151, 183, 216, 248) | met |
| model | tt | agreement 1 LSB | agreement 1 LSB, SNDR 49.3 dB, DNL 0.105 LSB | met |

The conv runs at each corner also ran the 1.62 V crossing at that corner,
which read 252, 3, 248 and 7 at tt and ss as well. The "before" figures of
conv at ff, 1.62 V and of pd come from the same commands on the committed
sampler of that morning, the others from the sampler and cdac notes.

The float logic adds about 0.5 uA of DVDD leakage a sampler in power-down
at ff, 125 C (1.80 against 1.28 uA, operating point of one sampler), from
its small standard-Vt inverters. Power-down DVDD current was already far
above its 1 uA stretch target, and high-Vt devices in the untimed float
logic would take most of it back.

Merged with the high-Vt logic pfets of the power-down leak note, the float
logic's pfets that are off in power-down (XONP, XKIP and the float request
NOR) are high-Vt as well, while XOBP and XORP, which time the sampling
edge, stay standard-Vt. `signoff sim signoff/oleander_sar.toml pd --corner
ff -j 1` then reads 0.549 uA on DVDD, and `signoff sim
signoff/oleander_sar.toml conv --corner ff --at vdd=1.62 --at dvdd=1.62
-j 1` reads 252, 3, 248 and 7 (convert_low_supply met, step error
0.321 LSB), both at 8735c7e on 2026-12-25, schematic sampler with the
comparator extracted.

## Hold at a slow clock

A conversion holds its sample for about 7.5 clock cycles, 1.25 us at
6 MHz and 15 us at 500 kHz. With the gate lift above, the dc8 inputs at
ff, 125 C with both supplies at 1.62 V read 4, 39, 71, 104, 151, 187,
223 and 255 at a 500 kHz clock for the inputs at 8.1, 40.9, 72.1, 104.9,
151.1, 183.9, 215.1 and 247.9 LSB, 8 LSB out at both ends (whole circuit,
schematic sampler with the comparator extracted, at fd094dc). The same
inputs read 6, 39, 71, 104, 151, 184, 216 and 249 at 6 MHz, where the
gain error at this crossing (1.27 LSB at full scale) already puts the
two end inputs 2 LSB out.

### Mechanism

Both samplers were run with their arrays, drivers and the extracted
comparator at ff, 125 C and 1.62 V, with the input at 247.9 LSB held and
the P array switched 0.49 V down 100 ns after sampling, as the conversion
leaves it (a scratch ngspice deck on signoff's header and netlists of
fd094dc, device currents read from the transient). The lift put ONB at
1.75 V. From there ONB fell by about 25 mV/us, because the off current of
the turn-on path XOBC and XOBN (4 um at L = 0.15 um) drew 1.0 to 1.6 nA
from it. As ONB fell toward the input plus the pfet threshold, the pfet
leak into the held plate grew from 1.5 nA to 90 nA a side: the plate had
risen 33 mV by 8 us and had reached the input by 16 us. ONB was then at
1.36 V, still above the XOBH floor of 1.22 V, so the floor was not the
cause. The junctions of the switch and the clamp (about 20 pA), the
driver VCM switches (the bottom plates are driven) and the comparator
input (a gate) play no part.

Once the pull-down was weakened, the lift itself bled away. Every p+
junction on ONB sits in a DVDD well and is forward-biased by the lift.
In attempt 8 below, 1 us after sampling, the drain of XOBH drew 0.59 nA
and the two XOBK drains 0.08 nA each. In attempt 16, with a higher lift,
the XOBK drains drew 0.37 nA each and their channels 0.26 nA each.

### Attempts

Each attempt below changed only the gate logic of the scratch copy. ONB
is given 0.5 us and 16 us after sampling, and the drift is that of the
held P plate over the same 15.5 us, against 7.81 mV for one LSB of the
differential. The peak lift is given where it was run at other corners.

| Attempt | Gate logic | ONB, V | Drift, mV |
|---|---|---|---|
| 7 | as built at fd094dc | 1.750, 1.362 | 486 |
| 8 | XOBN 1 um at L = 1 um | 1.779, 1.661 | 13.8 |
| 9 | XOBN as two of 1 um at L = 0.5 um in series | 1.750, 1.653 | 17.3 |
| 10 | attempt 8 without XOBH | 1.767, 1.688 | 8.6 |
| 11 | XOBN as two of 0.42 um at L = 1 um in series, XOBC 0.42 um, no XOBH | 1.748, 1.701 | 8.1 |
| 12 | attempt 11 with XOBH 0.42 um | 1.702, 1.666 | 18.2 |
| 13 | attempt 11 with XKGP at L = 0.5 um | 1.766, 1.706 | 6.7 |
| 14 | attempt 11 with XKGP at L = 0.15 um | 1.835, 1.722 | 4.1 |
| 15 | attempt 14 without XOBG, so with no floor | 1.857, 1.721 | 3.9 |
| 16 | attempt 14 with an nfet floor in place of XOBH | 1.847, 1.722 | 4.0 |
| 17 | attempt 16 with XOBK in a well on ONB (15 fF estimated) and XKGP back at L = 1 um | 1.904, 1.808 | 0.43 |
| 18 | attempt 17 with XKGP at L = 3 um | 1.774, 1.712 | 5.3 |
| 19 | attempt 17 with a 2 x 1.2 um nfet gate capacitor on ONB | 1.821, 1.762 | 1.8 |
| 20 | attempt 19 with the well at 10 fF and the capacitor 2.5 x 1.2 um | 1.821, 1.762 | 1.8 |

Attempt 15 sank to 1.60 V by 99 us, below DVDD, so a floor is still
needed for a stopped clock. Attempt 16 was run on the whole circuit at
500 kHz and read 6, 40, 71, 104, 151, 184, 216 and 249, with an analog
error of 1.31 and 1.60 LSB at 215.9 and 247.9 LSB against 0.85 and 1.17
at 6 MHz, so the leak still added about 0.45 LSB at the top. Attempt 17
lifts ONB by 0.40 V at ss, -40 C and 1.62 V and by 0.41 V at 1.98 V,
where no bleed trims the lift, and so puts more than DVDD across the
switch pfet's oxide at the bottom of the input range. A slower KG edge
(attempt 18) raised the peak lift at ss, -40 C, 1.98 V to 0.52 V.
Attempt 19 brought it to 0.36 V, and attempt 20, the one built at
b4fbe75, peaks at 0.35 V at ss, -40 C, 1.62 V, 0.31 V at 1.98 V, and
0.21 V at ff, 125 C at either supply (scratch deck above at each corner).

With the n-well of XOBK on ONB, the lift forward-biases no junction, and
the nfet floor and the nfet gate capacitor put only n+ diffusion and gate
on ONB. The XOBK well is an estimated 10 fF to the substrate, as for the
BP well. The stacked pull-down turns the switch on (ONB below 0.16 V)
13 ns after TRK rises at ff, 125 C, 1.62 V and 5 ns after at ss, -40 C,
against about 1 ns before, well inside the tracking time. The sampling
edge is unchanged: ONB reaches 1.2 V 0.93 ns after TRK falls at ss,
-40 C, 1.62 V (1.00 ns before) and 0.64 ns after at ff, 125 C (0.66 ns).
In a static hold the operating point puts ONB at 1.615 V at ff, 125 C,
1.62 V and at the floor, 1.217 V, at ss, -40 C.

### Results at the slow clock

The whole circuit at ff, 125 C, both supplies at 1.62 V (schematic
sampler, comparator extracted) gave the analog errors below. The 6 MHz
column is `signoff sim signoff/oleander_sar.toml dc8 --corner ff --at
vdd=1.62 --at dvdd=1.62 -j 1`, the 500 kHz column the same deck on the
stimulus of `python3 benches/clock_stimulus.py --dc8 --clock 500e3`, both
at b4fbe75. The difference is the share of the slow clock.

| Input, LSB | 6 MHz, LSB | 500 kHz, LSB | Difference, LSB | Codes, 6 MHz and 500 kHz |
|---|---|---|---|---|
| 8.1 | -1.150 | -1.144 | +0.006 | 6, 6 |
| 40.9 | -0.835 | -0.833 | +0.002 | 40, 40 |
| 72.1 | -0.539 | -0.537 | +0.001 | 71, 71 |
| 104.9 | -0.219 | -0.220 | -0.001 | 104, 104 |
| 151.1 | +0.220 | +0.218 | -0.002 | 151, 151 |
| 183.9 | +0.538 | +0.540 | +0.002 | 184, 184 |
| 215.9 | +0.838 | +0.930 | +0.092 | 215, 216 |
| 247.9 | +1.153 | +1.228 | +0.075 | 249, 249 |

The gain error at this crossing is 1.23 LSB at 6 MHz, against 1.27 LSB
before the change (the same dc8 run at fd094dc), so both end inputs still
read 2 LSB out at any clock. That is the gain error of the switch and
not the hold, and it is left to the switch sizing.

The project row hold_leak keeps the case: the slow_clock bench converts
251.9, 4.1 and 247.9 LSB at 6 MHz and at 500 kHz in two runs and judges
the largest change of analog error, at most 0.25 LSB. At b4fbe75 it reads
0.143 LSB (-0.143, +0.097 and +0.078; `signoff sim
signoff/oleander_sar.toml slow_clock --corner ff --at vdd=1.62 --at
dvdd=1.62 -j 1`).

The same three inputs at a 250 kHz clock (the bench's deck on the
stimulus of `python3 benches/clock_stimulus.py --clock 250e3`, scratch
configuration, set against the 6 MHz run of the bench above) change by
-0.608, +0.403 and +0.384 LSB, so 500 kHz is the lowest clock stated. At
250 kHz the first two conversions move toward zero rather than up, so a
second slow-clock effect joins the pfet leak there. Its mechanism was
not found.

### Rows at 6 MHz

The rows that the change can reach were run once at b4fbe75 with
`signoff sim signoff/oleander_sar.toml BENCH --corner C -j 1` (schematic
sampler, comparator extracted). Where a figure moved or missed, the same
command was run on the committed sampler of fd094dc. Before-figures with
no run of fd094dc are those of the earlier sections of this note. The
results are listed below.

| Bench | Corner | Before | b4fbe75 |
|---|---|---|---|
| conv | tt, ss | | codes 252, 3, 248, 7, 130, 125, step 0.125 and 0.063 LSB |
| conv | ff | fd094dc: codes 253, 2, 249, 6, 130, 125, step 0.205 LSB | codes 253, 2, 249, 6, 130, 125, step 0.206 LSB |
| conv | ff, 1.62 V | fd094dc: codes 253, 2, 249, 6, 130, 125, step 0.216 LSB | codes 253, 2, 249, 6, 130, 125, step 0.223 LSB |
| dc8 | ff, 1.62 V | fd094dc: analog error 1.205 LSB, gain 1.272 LSB | analog error 1.153 LSB, gain 1.230 LSB |
| sample_dist | tt, 2 ns step | fd094dc: 0.170 mV | 0.188 mV |
| sample_dist | ss, 1 ns step | fd094dc: 0.758 mV | 0.781 mV |
| sample_dist | ff, 2 ns step | | 0.062 mV |
| sampler_tau | tt, ss, ff | 3.7, 7.5, 2.9 ns | 3.73, 7.54, 2.95 ns |
| cdac_cp | tt, ss, ff | 1.30, 1.12, 1.69 units | 1.298, 1.117, 1.688 units |
| pd | ff | input 0.0011 uA, rails 0.20 mV, DVDD 0.549 uA | AVDD 0.0039 uA, input 0.0011 uA, rails 0.20 mV, DVDD 0.546 uA |
| wake | tt, ss | | codes 19, 128, 236 |
| wake | ff | fd094dc: codes 18, 128, 237 | codes 18, 128, 237 |

The conv and wake codes at ff are the same on both samplers, and both
miss convert, convert_low_supply and wake there by 2 LSB at the end
inputs, which sit 0.1 LSB inside the edge that a gain above one crosses
first. That is the gain error of the array and switch at ff, not the
hold. The held-sample distortion rises by about 0.02 mV at tt and ss and
stays far below its 1 mV row.

## Merged with the 100 fF array

The array's sizing doubled the switch pfet and XOBK with it. In the merge
XOBK keeps its own n-well on ONB at the doubled width, and XOBM and the
estimated XOBK well capacitance are doubled too, so that the lift keeps
its ratio of charge to capacitance. On the merged circuit at 527e22d
(`signoff sim signoff/oleander_sar.toml slow_clock --corner ff --at
vdd=1.62 --at dvdd=1.62 -j 1`) hold_leak reads 0.159 LSB, with every
code within 1 LSB at both clocks. ONB peaks at 1.975 V and 1.979 V in a
scratch copy of conv at ss that saves it, a lift of 0.36 V above the
1.62 V supply, below the 0.4 V bottom of the input range.
