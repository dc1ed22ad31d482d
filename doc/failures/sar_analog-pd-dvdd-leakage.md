# sar_analog: DVDD leakage in power-down at ff, 125 C

In the full signoff run of 2026-12-24, on the schematic, the pd bench at
ff, 1.98 V, 125 C read 26.4 uA on DVDD against the 1 uA design target,
while AVDD stayed at 0.0036 uA. The DVDD current is the off-state leakage
of the digital side: the kit's sky130_fd_sc_hd transistor netlists at the
controller interface, the gate logic of the fourteen drivers and the park
delay, about a thousand devices, with a static floor of 24.7 uA once the
wake transients have died away. At tt the same bench reads 0.31 uA. The
controller runs in Verilator and adds no leakage to either figure, so the
macro will draw more than this. The analog row that the specification binds
(AVDD at ff) is met, because AVDD feeds the comparator alone.

A fix needs a supply switch or high-threshold devices on the DVDD logic
that stays powered in PD, which changes the plan's supply split and is not
built. The pd_dvdd_current row is a stretch row and stays listed as a miss.
