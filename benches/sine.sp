* sine testbench: coherent sine near Nyquist, whole circuit
* ==========================================================================

.include ../analog/sar_macro.spice
.include ../analog/sar_analog.spice
.include ../analog/sar_ctrl_cosim.spice
.include fixture.spice
.include sine_stimulus.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk start eoc d7 d6 d5 d4 d3 d2 d1 d0 vinp_src vinn_src xdut.trk xdut.ckc xdut.xana.topp xdut.xana.topn xdut.xana.xcmp.srcp xdut.xana.xcmp.srcn
tran 1n $&tstop 0 20n

* Each TRK fall is measured on the simulator's own time points, because
* the table's 1 ns grid moves a crossing by up to 0.5 ns.
let half = digital/2
let index = 1
while index <= conversions
  let trk_fall = -1
  meas tran trk_fall WHEN v(xdut.trk)=$&half FALL=$&index
  echo "trk_fall_$&index = $&trk_fall"
  let index = index + 1
end

linearize
wrdata sine.txt clk start xdut.trk eoc xdut.ckc d7 d6 d5 d4 d3 d2 d1 d0 vinp_src vinn_src xdut.xana.topp xdut.xana.topn xdut.xana.xcmp.srcp xdut.xana.xcmp.srcn
.endc
.end
