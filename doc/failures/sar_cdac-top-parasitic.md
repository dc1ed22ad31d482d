# sar_cdac: top-plate parasitic above one unit

cdac_cp, in the full signoff run of 2026-12-24 on the schematic, put
Cp at 92 fF at tt, 1.85 units of the 50 fF unit (1.55 at ss, 2.17 at
ff). The sampler with its dummies is about 49 fF, the comparator gate
about 24 fF and the top-plate wiring 20 fF, so even a bare comparator
and wire leave a switch only 3 fF. Widening the unit does not close it,
because the switch must widen with the array to hold tau at 15 ns, and
it stays near one unit on its own. Ct is held at the smallest capm, and
the DAC steps are short by 0.37 to 0.78 %, which moves code 247 by 0.44
to 0.93 LSB.  This stays listed as a miss.
