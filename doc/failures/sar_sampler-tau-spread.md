# sar_sampler: tracking time constant peaks between 0.8 and 0.9 V at ss

The first sampler (nfet_01v8_lvt 2 x 2 um at L = 0.5 um, pfet_01v8_lvt 2 x
8 um at L = 0.35 um) gave 7.5, 13.5 and 5.0 ns at 0.4, 0.9 and 1.4 V in a
`signoff sim` of sampler_tau at ss, -40 C, 1.62 V, on the schematic. An
operating-point scan of the same switch showed its on-resistance peaking
at 2.0 kOhm near 0.8 V, between the three bench levels, where tau would
pass 15 ns. Both devices sit near threshold there. The nfet now runs at L
= 0.35 um (2 x 3 um), which conducts more per area near 0.8 V than 0.15
or 0.5 um. The bench now reads eleven levels from 0.4 to 1.4 V, and in
the full signoff run of 2026-12-24 (schematic) the worst is 12.9 ns at
0.9 V. The spread over input is still 8.1 ns against a 2 ns target and
stays listed as a miss.
