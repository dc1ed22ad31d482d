* pd testbench: power-down currents and rails, whole circuit
* ==========================================================================

.include ../analog/sar_macro.spice
.include ../analog/sar_analog.spice
.include ../analog/sar_ctrl_cosim.spice
.include fixture.spice
.include stim_pd.spice

.csparam tlast = {1u}

.control
set num_threads=1
save i(vavdd) i(vdvdd) i(vrefp) i(vrefn) i(vvcm) i(vinp) i(vinn) avss dvss avdd
save xdut.xana.topp xdut.xana.topn xdut.xana.parkd
save xdut.xana.bp6 xdut.xana.bp5 xdut.xana.bp4 xdut.xana.bp3 xdut.xana.bp2 xdut.xana.bp1 xdut.xana.bp0
save xdut.xana.bn6 xdut.xana.bn5 xdut.xana.bn4 xdut.xana.bn3 xdut.xana.bn2 xdut.xana.bn1 xdut.xana.bn0
save xdut.xana.outp xdut.xana.outn
tran 1n $&tstop
let tfrom = tstop - tlast

* mean pin currents over the last microsecond
meas tran iavdd AVG i(vavdd) from=$&tfrom to=$&tstop
meas tran idvdd AVG i(vdvdd) from=$&tfrom to=$&tstop
meas tran ivrefp AVG i(vrefp) from=$&tfrom to=$&tstop
meas tran ivrefn AVG i(vrefn) from=$&tfrom to=$&tstop
meas tran ivcm AVG i(vvcm) from=$&tfrom to=$&tstop
meas tran iinp AVG i(vinp) from=$&tfrom to=$&tstop
meas tran iinn AVG i(vinn) from=$&tfrom to=$&tstop
let iavdd_ua = -iavdd*1e6
let idvdd_ua = -idvdd*1e6
let ivrefp_ua = ivrefp*1e6
let ivrefn_ua = ivrefn*1e6
let ivcm_ua = ivcm*1e6
let iin_ua = max(abs(iinp), abs(iinn))*1e6
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "ivrefp_ua = $&ivrefp_ua"
echo "ivrefn_ua = $&ivrefn_ua"
echo "ivcm_ua = $&ivcm_ua"
echo "iin_ua = $&iin_ua"

* every node of the power-down table at its rail
let low = vecmax(abs(v(xdut.xana.topp)-v(avss)))
let low = max(low, vecmax(abs(v(xdut.xana.topn)-v(avss))))
let low = max(low, vecmax(abs(v(xdut.xana.bp6)-v(dvss))))
.endc
.end
