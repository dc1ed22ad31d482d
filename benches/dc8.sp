* dc8 testbench: eight DC code centres across full scale, whole circuit
* ==========================================================================

.include ../analog/sar_macro.spice
.include ../analog/sar_analog.spice
.include ../analog/sar_ctrl_cosim.spice
.include fixture.spice
.include stim_dc8.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk start eoc d7 d6 d5 d4 d3 d2 d1 d0 vinp_src vinn_src xdut.trk
tran 1n $&tstop 0 20n
linearize
wrdata dc8.txt clk start xdut.trk eoc d7 d6 d5 d4 d3 d2 d1 d0 vinp_src vinn_src
.endc
.end
