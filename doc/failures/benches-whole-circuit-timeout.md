# conv and dc8: whole-circuit runs past the tool's time-out

In the first full signoff run, with eight runs in parallel on eight cores,
conv at tt and ss and dc8 at ss and ff were stopped at the tool's
30-minute time-out, so convert_typ, convert, cycles, bit_steps and
dc_codes had no figure. conv at ff and dc8 at tt finished in 29 minutes.
The same conv decks at tt and ss, run with two ngspice runs on the machine,
took 16.9 and 17.9 CPU-minutes. The tt run solved 6442 equations at
24 018 time points, of which 6292 were rejected, and spent two thirds of
its time loading the device models. Eight runs at once slow each run by
about two.

The cause was the default SPARSE 1.3 solver and more conversions than the
rows need. In the old conv run the inputs at 251, 4, 247 and 8 each
followed a half-scale step. The whole-circuit benches now run on KLU
through the fixture, conv converts four inputs (251, 4, 247 and 8, so
full-scale steps down, up and down again near both ends of the range) in
place of eight, and the power run stops one cycle after its averaging
window. The table below gives the CPU time of each bench at tt before and
after, measured on the schematic with
`signoff sim signoff/oleander_sar.toml BENCH --corner tt -j 1` and two to
five other ngspice runs on the machine. The longest run is now dc8 at 5.5
CPU-minutes, so the whole-circuit benches are back on the tool's 30-minute
time-out.

| bench | before, CPU-min | after, CPU-min | codes before          | codes after |
|-------|-----------------|----------------|-----------------------|-------------|
| conv  | 12.1            | 3.1            | 252 128 3 127 248 131 7 124 | 252 3 248 7 |
| dc8   | 11.8            | 5.2            | 7 39 72 104 151 183 216 248 | the same |
| wake  | 6.2             | 3.6            | 19 128 236            | the same    |
| pd    | 2.7             | 1.5            | no codes              | figures equal to four digits |
| power | 6.8             | 3.3            | no codes, 11.258 uW on the transistors | the same power |

Device bypass (`.option bypass=1`) was tried beside KLU and left off. With
it dc8 at tt read 40 and 71 for the inputs at 40 and 72, where the sparse
solver and KLU alone read 39 and 72, the pd bench read 0.378 uA on DVDD
against 0.314 uA, and dc8 took 5.8 CPU-minutes, longer than KLU alone.
Trapezoidal integration stays, because Gear took 46 % more time points on a
4.5 us dc8 trial for no gain in time. The inputs at 40 and 72 lie close to
a code transition, so a small numerical change can move those two codes.

At ss the inputs near the ends of the range sit on a transition. dc8 at
ss read 7 40 72 104 151 183 215 248 with the sparse solver (9.5
CPU-minutes) and 7 40 72 104 151 183 215 247 on KLU (5.5 CPU-minutes).
KLU with reltol tightened to 1e-4 read 8 40 72 104 151 183 215 247, so
both the input at 8 and the input at 247 lie within the simulator's
accuracy of a code edge there, and every reading is within 1 LSB. The
four-conversion conv at ss read 251 3 247 8 on both solvers (2.8 and 4.3
CPU-minutes), where the old eight-conversion run read 251 3 248 7 for the
same inputs after half-scale steps (9.0 CPU-minutes). Its worst DAC step
error is 0.2502 LSB against 0.2482 LSB in the old run, on both solvers,
so the bit_steps row at ss moves from just met to just missed with the
longer steps.
