* slow_clock testbench: three inputs near the ends of the range, whole circuit
* ==========================================================================

.include ../analog/sar_macro.spice
.include ../analog/sar_analog.spice
.include ../analog/sar_ctrl_cosim.spice
.include fixture.spice
.include slow_clock_stim.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk start eoc d7 d6 d5 d4 d3 d2 d1 d0 vinp_src vinn_src xdut.trk xdut.ckc xdut.xana.topp xdut.xana.topn xdut.en6 xdut.en5 xdut.en4 xdut.en3 xdut.en2 xdut.en1 xdut.en0 xdut.dir6 xdut.dir5 xdut.dir4 xdut.dir3 xdut.dir2 xdut.dir1 xdut.dir0
tran 1n $&tstop 0 20n
linearize
wrdata slow_clock.txt clk start xdut.trk eoc xdut.ckc d7 d6 d5 d4 d3 d2 d1 d0 vinp_src vinn_src xdut.xana.topp xdut.xana.topn xdut.en6 xdut.en5 xdut.en4 xdut.en3 xdut.en2 xdut.en1 xdut.en0 xdut.dir6 xdut.dir5 xdut.dir4 xdut.dir3 xdut.dir2 xdut.dir1 xdut.dir0
.endc
.end
