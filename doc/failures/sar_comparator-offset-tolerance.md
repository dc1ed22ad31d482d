# sar_comparator: extra flips in comp_offset with a loose tolerance

To cut the run time, comp_offset was tried with looser tolerances on the
first two tt mismatch samples. With reltol 5e-4 the staircase flipped 5 and
9 times, and the default chgtol moved one offset by 0.5 mV. A dump of the
two converters showed the ramps themselves correct, but the detector
crossings were lost: a 0.5 mV step parts the ramps by only about 1.3 mV at
the detector, close to the Newton tolerance. The bench keeps reltol 1e-4 and
chgtol 1e-15 with TMAX 1 ns, which reads the same offsets as reltol 1e-5, at
8.5 to 10 CPU-seconds a sample.

The staircase has since been replaced by a binary search of 18 cycles in
one transient, with the same tolerances (comp_offset search note).
