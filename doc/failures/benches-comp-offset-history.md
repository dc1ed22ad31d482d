# comp_offset: a binary search misread after large steps

The comp_offset staircase of 66 cycles (0.5 mV steps from -16 to +16 mV)
took 7.1 CPU-minutes for its 40 tt samples, so it was replaced by a binary
search inside one transient. A latch in the bench keeps each decision, and
a current into a 1 pF node moves the input by 8 mV toward the decision
level, then by half as much after each read.

The first search read one decision at each level and opened with reads at
-16 and +16 mV. On 4 of the 40 samples its offset differed from the
staircase by 0.7 mV, and in a copy of the first tt sample with 20 mV added
in series with INP (a true offset of 17.9 mV, outside the range) the
+16 mV level read high and the search returned 16 mV with no error. In
that run an input 1.9 mV below the offset read high right after a cycle
34 mV below it: the first decision after a large step still carries the
previous one.

The search now holds every level for two cycles and reads only the second
decision, and starts at 0 V without the end reads. It reads 18 cycles,
takes 3.2 CPU-minutes for the 40 samples (`signoff sim
signoff/oleander_sar.toml comp_offset --corner tt -j 1`, schematic) and
gives a sigma of 2.60 mV against 2.55 mV from the staircase, and no sample
differs from its staircase reading by more than 0.3 mV. The copies with
+20 mV and -20 mV in series with INP, and one with the latch reading OUTN
in place of OUTP, each fail with no offset printed.
