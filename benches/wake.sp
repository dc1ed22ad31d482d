* wake testbench: PD in mid-conversion, START 4 us after PD falls
* ==========================================================================

.include ../analog/sar_macro.spice
.include ../analog/sar_analog.spice
.include ../analog/sar_ctrl_cosim.spice
.include fixture.spice
.include stim_wake.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk start pd eoc d7 d6 d5 d4 d3 d2 d1 d0 vinp_src vinn_src xdut.trk xdut.xana.topp xdut.xana.topn
tran 1n $&tstop 0 20n
linearize
wrdata wake.txt clk start pd xdut.trk eoc d7 d6 d5 d4 d3 d2 d1 d0 vinp_src vinn_src xdut.xana.topp xdut.xana.topn
.endc
.end
