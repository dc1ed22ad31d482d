# sar_analog: crossed reference pins on the N-side drivers

The first parent gave the N-side drivers their VREFP and VREFN pins crossed,
so that one DIR net would move the two top plates in opposite directions.
In the first conv run at tt the P plate stepped by -249 mV on bit 6 while
the N plate moved only +24 mV, and the conversion read 255 for an input of
251. The driver passes VREFN through an nfet and VREFP through a pfet, so a
crossed pin asked the nfet to pass 1.4 V, which it cannot with a 1.8 V gate.

The N-side drivers now keep their own reference pins and take DIR through a
kit inverter (sky130_fd_sc_hd__inv_1) on DVDD.
