# sar_comparator: comp_noise gave no figure

The first comp_noise at tt stopped with "no data saved for Noise analysis".
The deck's save list from the transient also applied to .noise, and the ramp
slope, window and threshold stayed in the transient's plot, where the
operating point and the noise analysis could not see them. The deck now
saves every node, carries those scalars as variables, and integrates with
mean times length (ngspice has no sum). It also prints the weighted share
of the degeneration resistors, 0.21 mV of 0.31 mV at tt, and fails if that
share is zero.
