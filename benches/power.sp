* power testbench: supply and reference power at 500 kS/s, whole circuit
* ==========================================================================

.include ../analog/sar_macro.spice
.include ../analog/sar_analog.spice
.include ../analog/sar_ctrl_cosim.spice
.include fixture.spice
.include stim_power.spice

.csparam supply = {vdd}
.csparam digital = {dvdd}
.csparam refp = {vrefp}
.csparam refn = {vrefn}
.csparam common = {vcm}

.control
set num_threads=1
save i(vavdd) i(vdvdd) i(vrefp) i(vrefn) i(vvcm)
tran 1n $&tstop 0 20n

* three whole conversions
meas tran iavdd AVG i(vavdd) from=$&tfrom to=$&tto
meas tran idvdd AVG i(vdvdd) from=$&tfrom to=$&tto
meas tran ivrefp AVG i(vrefp) from=$&tfrom to=$&tto
meas tran ivrefn AVG i(vrefn) from=$&tfrom to=$&tto
meas tran ivcm AVG i(vvcm) from=$&tfrom to=$&tto

* Source power is -V*I. The reference pins sink as well as source, so
* each is counted with its sign and the sum is what the bench delivers.
let avdd_uw = -iavdd*supply*1e6
let dvdd_uw = -idvdd*digital*1e6
let vrefp_uw = -ivrefp*refp*1e6
let vrefn_uw = -ivrefn*refn*1e6
let vcm_uw = -ivcm*common*1e6
let refs_uw = vrefp_uw + vrefn_uw + vcm_uw
let transistor_uw = avdd_uw + dvdd_uw + refs_uw
echo "avdd_uw = $&avdd_uw"
echo "dvdd_uw = $&dvdd_uw"
echo "refs_uw = $&refs_uw"
echo "transistor_uw = $&transistor_uw"
.endc
.end
