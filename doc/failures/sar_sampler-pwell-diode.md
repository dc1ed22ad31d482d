# sar_sampler: a p-well over deep n-well breaks the transient

The first body-switched sampler put the switch nfet in its own p-well (BN)
over a deep n-well at DVDD, with the p-well to deep n-well junction as the
kit's sky130_fd_pr__model__parasitic__diode_pw2dn. Every sampler_tau run at
ss of that netlist stopped with "timestep too small" during tracking, and
BN sat 20 to 60 mV off VIN although its tie was on.

The kit's diode models in the combined library carry a series resistance of
about 1e-9 ohm, which ngspice does not scale with the area given in square
microns. The junction then settles only to within a few microamperes of
Kirchhoff's law at its anode, because a difference of one rounding step on
a node near 1 V already carries that much current. An operating point of
the diode alone, anode fed from 1.1 V through 35 kohm and cathode at
1.62 V, puts the anode 77 mV above its source while the cathode supplies
under 1 pA. The same test with the model's series resistance removed is
exact, and the error moves with the area and the feed resistance, with
either sign. pw2nd_05v5, pd2nw_05v5, ps2dn and pd2nw all behave this way.
A junction whose anode is a supply (AVSS) is not affected.

The nfet therefore stays on the substrate, and only the pfet n-well (BP)
follows the input. Its junction to the substrate has its anode on AVSS.
The full version, built without the p-well diode, gave 0.77 mV of
held-sample distortion at ss against 0.79 mV for the pfet-only version at
the same stage of sizing (scratch runs of sample_dist with a 5 ns step,
schematic), so little is lost.

The n-well diode that stayed did not hold either. In the CI run of
2026-12-25 the wake bench at tt and ss ran past the tool's 30-minute
time-out, while conv, dc8 and pd finished in minutes. A 0.6 us cut of the
tt wake deck had not finished after 45 s with the diode and took 5.6 s
without it, with the input at 1.37 V on the N side at power-up. The well
is now an estimated 10 fF to AVSS, and wake takes about 2.5 CPU-minutes a
corner again (`signoff sim signoff/oleander_sar.toml wake --corner
tt,ss,ff -j 3`: codes 19, 128, 236 at tt, 20, 128, 235 at ss and 19, 128,
236 at ff).
