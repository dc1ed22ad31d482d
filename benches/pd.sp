* pd testbench: power-down currents and rails, whole circuit
* ==========================================================================

.include ../analog/sar_macro.spice
.include ../analog/sar_analog.spice
.include ../analog/sar_ctrl_cosim.spice
.include fixture.spice
.include stim_pd.spice

.csparam tlast = 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save avdd avss dvdd dvss vinp vinn vinp_src vinn_src
save i(vavdd) i(vdvdd) i(vrefp) i(vrefn) i(vvcm)
save xdut.xana.topp xdut.xana.topn xdut.xana.xsp.bp xdut.xana.xsn.bp
save xdut.xana.bp6 xdut.xana.bp5 xdut.xana.bp4 xdut.xana.bp3 xdut.xana.bp2 xdut.xana.bp1 xdut.xana.bp0
save xdut.xana.bn6 xdut.xana.bn5 xdut.xana.bn4 xdut.xana.bn3 xdut.xana.bn2 xdut.xana.bn1 xdut.xana.bn0
save xdut.xana.xcmp.rampp xdut.xana.xcmp.rampn xdut.xana.xcmp.srcp xdut.xana.xcmp.srcn
save xdut.xana.xcmp.detp xdut.xana.xcmp.detn xdut.xana.xcmp.detbp xdut.xana.xcmp.detbn
save xdut.xana.xcmp.crossp xdut.xana.xcmp.crossn xdut.xana.xcmp.gatep xdut.xana.xcmp.gaten
save xdut.xana.outp xdut.xana.outn

* Only the end of the power-down stretch is kept.
let tkeep = tstop - 1.5u
let tfrom = tstop - tlast
tran 1n $&tstop $&tkeep 20n

* --------------------------------------------------------------------------
* pin currents, mean over the last microsecond
* --------------------------------------------------------------------------
let iavdd = 1
let idvdd = 1
let ivrefp = 1
let ivrefn = 1
let ivcm = 1
meas tran iavdd AVG i(vavdd) from=$&tfrom to=$&tstop
meas tran idvdd AVG i(vdvdd) from=$&tfrom to=$&tstop
meas tran ivrefp AVG i(vrefp) from=$&tfrom to=$&tstop
meas tran ivrefn AVG i(vrefn) from=$&tfrom to=$&tstop
meas tran ivcm AVG i(vvcm) from=$&tfrom to=$&tstop

* Input current is read across the 100 ohm source resistors.
let inp = (v(vinp_src) - v(vinp))/100
let inn = (v(vinn_src) - v(vinn))/100
let iinp = 1
let iinn = 1
meas tran iinp AVG inp from=$&tfrom to=$&tstop
meas tran iinn AVG inn from=$&tfrom to=$&tstop

* Every current is judged as a magnitude, so a pin driven backwards cannot
* pass a lone maximum. The supply currents drawn from the pins are printed
* beside them, signed, for information.
let iavdd_ua = abs(iavdd)*1e6
let idvdd_ua = abs(idvdd)*1e6
let iavdd_drawn_ua = -iavdd*1e6
let idvdd_drawn_ua = -idvdd*1e6
let ivrefp_ua = abs(ivrefp)*1e6
let ivrefn_ua = abs(ivrefn)*1e6
let ivcm_ua = abs(ivcm)*1e6
let iin_ua = max(abs(iinp), abs(iinn))*1e6
if iavdd = 1 | idvdd = 1 | ivrefp = 1 | ivrefn = 1 | ivcm = 1 | iinp = 1 | iinn = 1
  echo "error: a current measure failed"
else
  echo "iavdd_ua = $&iavdd_ua"
  echo "idvdd_ua = $&idvdd_ua"
  echo "iavdd_drawn_ua = $&iavdd_drawn_ua"
  echo "idvdd_drawn_ua = $&idvdd_drawn_ua"
  echo "ivrefp_ua = $&ivrefp_ua"
  echo "ivrefn_ua = $&ivrefn_ua"
  echo "ivcm_ua = $&ivcm_ua"
  echo "iin_ua = $&iin_ua"
end

* --------------------------------------------------------------------------
* nodes of the power-down table, each named after its rail
* --------------------------------------------------------------------------
let avss_topp = v(xdut.xana.topp)
let avss_topn = v(xdut.xana.topn)
let dvdd_wellp = v(xdut.xana.xsp.bp)
let dvdd_welln = v(xdut.xana.xsn.bp)
let dvss_bp6 = v(xdut.xana.bp6)
let dvss_bp5 = v(xdut.xana.bp5)
let dvss_bp4 = v(xdut.xana.bp4)
let dvss_bp3 = v(xdut.xana.bp3)
let dvss_bp2 = v(xdut.xana.bp2)
let dvss_bp1 = v(xdut.xana.bp1)
let dvss_bp0 = v(xdut.xana.bp0)
let dvss_bn6 = v(xdut.xana.bn6)
let dvss_bn5 = v(xdut.xana.bn5)
let dvss_bn4 = v(xdut.xana.bn4)
let dvss_bn3 = v(xdut.xana.bn3)
let dvss_bn2 = v(xdut.xana.bn2)
let dvss_bn1 = v(xdut.xana.bn1)
let dvss_bn0 = v(xdut.xana.bn0)
let avdd_rampp = v(xdut.xana.xcmp.rampp)
let avdd_rampn = v(xdut.xana.xcmp.rampn)
let avdd_srcp = v(xdut.xana.xcmp.srcp)
let avdd_srcn = v(xdut.xana.xcmp.srcn)
let avss_detp = v(xdut.xana.xcmp.detp)
let avss_detn = v(xdut.xana.xcmp.detn)
let avdd_detbp = v(xdut.xana.xcmp.detbp)
let avdd_detbn = v(xdut.xana.xcmp.detbn)
let avss_crossp = v(xdut.xana.xcmp.crossp)
let avss_crossn = v(xdut.xana.xcmp.crossn)
let avdd_gatep = v(xdut.xana.xcmp.gatep)
let avdd_gaten = v(xdut.xana.xcmp.gaten)
let avss_outp = v(xdut.xana.outp)
let avss_outn = v(xdut.xana.outn)
wrdata pd.txt avdd avss dvdd dvss avss_topp avss_topn dvdd_wellp dvdd_welln dvss_bp6 dvss_bp5 dvss_bp4 dvss_bp3 dvss_bp2 dvss_bp1 dvss_bp0 dvss_bn6 dvss_bn5 dvss_bn4 dvss_bn3 dvss_bn2 dvss_bn1 dvss_bn0 avdd_rampp avdd_rampn avdd_srcp avdd_srcn avss_detp avss_detn avdd_detbp avdd_detbn avss_crossp avss_crossn avdd_gatep avdd_gaten avss_outp avss_outn
.endc
.end
