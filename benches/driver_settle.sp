* driver_settle.sp    bank 64 settling, pull-down and park delay
* ==========================================================================

.include ../analog/sar_sampler.spice
.include ../analog/sar_cdac.spice
.include ../analog/sar_driver.spice
.include ../analog/sar_park.spice
.include ../analog/sar_comparator.spice

* --------------------------------------------------------------------------
* supplies and references
* --------------------------------------------------------------------------
VDD     vdd_src    0  {vdd}
VDVDD   dvdd_src   0  {dvdd}
RAVDD   vdd_src    AVDD   1
RDVDD   dvdd_src   DVDD   1
RAVSS   0          AVSS   1
RDVSS   0          DVSS   1
VREFP   vrefp_src  0  {vrefp}
VREFN   vrefn_src  0  {vrefn}
VVCM    vcm_src    0  {vcm}
RREFP   vrefp_src  VREFP  100
RREFN   vrefn_src  VREFN  100
RVCM    vcm_src    VCM    100
VIN     vin_src    0  PWL(0 {vcm} 1300n {vcm} 1301n 0.4)
RIN     vin_src    VIN    100

* --------------------------------------------------------------------------
* digital inputs
* --------------------------------------------------------------------------
* Hold from 300 ns. Bank 64 goes to VREFN at 400 ns, back to VCM at
* 1000 ns and to VREFP at 1200 ns. The input drops to 0.4 V in hold, and at
* 2000 ns PARK rises with TRK forced high, as from mid-conversion. PARK
* falls at 5000 ns.
VTRK    trk_src    0  PWL(0 0 10n 0 11n {dvdd} 300n {dvdd} 301n 0 2000n 0 2001n {dvdd})
VEN     en_src     0  PWL(0 0 400n 0 401n {dvdd} 1000n {dvdd} 1001n 0 1200n 0 1201n {dvdd})
VDIR    dir_src    0  PWL(0 0 350n 0 351n {dvdd} 1100n {dvdd} 1101n 0)
VPARK   park_src   0  PWL(0 0 2000n 0 2001n {dvdd} 5000n {dvdd} 5001n 0)
VLOW    low_src    0  0
RTRK    trk_src    TRK    50
REN6    en_src     EN6    50
RDIR6   dir_src    DIR6   50
RPARK   park_src   PARK   50
REN     low_src    EN     50
RDIR    low_src    DIR    50
RCKC    low_src    CKC    50

* --------------------------------------------------------------------------
* one side: sampler, array, drivers, comparator
* --------------------------------------------------------------------------
XSMP    VIN TOP TRK PARKD DVDD DVSS AVSS  sar_sampler
XDAC    TOP B6 B5 B4 B3 B2 B1 B0 AVSS     sar_cdac
CWTOP   TOP AVSS  29f                     $ top-plate routing, wire estimate as in the parent
XDRV6   B6 EN6 DIR6 PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=16
XDRV5   B5 EN  DIR  PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=12
XDRV4   B4 EN  DIR  PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=8
XDRV3   B3 EN  DIR  PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=6
XDRV2   B2 EN  DIR  PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=4
XDRV1   B1 EN  DIR  PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=2
XDRV0   B0 EN  DIR  PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=2
XCMP    TOP VCM CKC PARK OUTP OUTN AVDD AVSS  sar_comparator
XLDP    OUTP DVSS DVSS DVDD DVDD LOADP  sky130_fd_sc_hd__buf_1
XLDN    OUTN DVSS DVSS DVDD DVDD LOADN  sky130_fd_sc_hd__buf_1

* park delay, loaded by both samplers
XPRK    PARK PARKD DVDD DVSS  sar_park
XSMPN   VIN TOPN TRK PARKD DVDD DVSS AVSS  sar_sampler
XTOPN   TOPN AVSS  sky130_fd_pr__cap_mim_m3_1  w=79.85  l=79.85    $ 12.8 pF, the N array at tt

.csparam supply = {vdd}
.csparam lsb = {(vrefp-vrefn)/256}

.control
set num_threads=1
option klu
save v(top) v(b6) v(en6) v(park) v(parkd) v(vin)
tran 0.1n 5500n 0 0.2n

let half = supply/2
let ok = 1

* --------------------------------------------------------------------------
* settling, read 83 ns after each enable edge at the driver's pin
* --------------------------------------------------------------------------
let t_refn = -1
let t_refp = -1
meas tran t_refn WHEN v(en6)=$&half RISE=1 TD=350n > /dev/null
meas tran t_refp WHEN v(en6)=$&half RISE=2 TD=350n > /dev/null
let t_read_n = t_refn + 83n
let t_read_p = t_refp + 83n
let v_read_n = -1
let v_read_p = -1
let v_final_n = -1
let v_final_p = -1
meas tran v_read_n FIND v(top) AT=$&t_read_n > /dev/null
meas tran v_read_p FIND v(top) AT=$&t_read_p > /dev/null

* The final value is taken some 30 time constants on, early enough that
* junction leakage on the held plate at 125 C does not enter the figure.
let t_from_n = t_refn + 180n
let t_from_p = t_refp + 180n
let t_to_n = t_refn + 200n
let t_to_p = t_refp + 200n
meas tran v_final_n AVG v(top) FROM=$&t_from_n TO=$&t_to_n > /dev/null
meas tran v_final_p AVG v(top) FROM=$&t_from_p TO=$&t_to_p > /dev/null
if t_refn < 0
  let ok = 0
end
if t_refp < t_refn
  let ok = 0
end
if v_final_n < 0
  let ok = 0
end
if v_final_p < 0
  let ok = 0
end
let err_n = abs(v_read_n - v_final_n)/lsb
let err_p = abs(v_read_p - v_final_p)/lsb
let settle_err_lsb = max(err_n, err_p)

* --------------------------------------------------------------------------
* power-down pull-down of bank 64 from VREFP, and the park delay
* --------------------------------------------------------------------------
let t_park = -1
let t_bottom = -1
let t_parkd = -1
let t_wake = -1
let t_parkd_fall = -1
meas tran t_park WHEN v(park)=$&half RISE=1 TD=1900n > /dev/null
meas tran t_bottom WHEN v(b6)=0.05 FALL=1 TD=1900n > /dev/null
meas tran t_parkd WHEN v(parkd)=$&half RISE=1 TD=1900n > /dev/null
meas tran t_wake WHEN v(park)=$&half FALL=1 TD=4900n > /dev/null
meas tran t_parkd_fall WHEN v(parkd)=$&half FALL=1 TD=4900n > /dev/null
if t_park < 0
  let ok = 0
end
if t_bottom < t_park
  let ok = 0
end
if t_parkd < t_park
  let ok = 0
end
if t_wake < 0
  let ok = 0
end
if t_parkd_fall < t_wake
  let ok = 0
end

* how far the top plate strays from its input while the bottom plates fall
let v_dip = -1
let t_dip_from = t_park + 100n
meas tran v_dip MIN v(top) FROM=$&t_dip_from TO=$&t_parkd > /dev/null
if v_dip < 0
  let ok = 0
end
let top_dip_mv = (0.4 - v_dip)*1e3

* lowest top plate over the whole power-down, AVSS is 0 V here
let v_low = 1
meas tran v_low MIN v(top) FROM=$&t_park TO=$&t_wake > /dev/null
if v_low > 0.9
  let ok = 0
end

* the clamp holds the top plate at AVSS once PARKD is up
let t_clamp_from = t_parkd + 400n
let t_clamp_to = t_wake
let v_parked = -1
meas tran v_parked MAX v(top) FROM=$&t_clamp_from TO=$&t_clamp_to > /dev/null
if v_parked < -0.5
  let ok = 0
end
if t_clamp_from > t_clamp_to
  let ok = 0
end

if ok > 0
  let pd_fall_ns = (t_bottom - t_park)*1e9
  let parkd_delay_ns = (t_parkd - t_park)*1e9
  let parkd_wake_ns = (t_parkd_fall - t_wake)*1e9
  let park_margin = parkd_delay_ns/pd_fall_ns
  let top_min_mv = v_low*1e3
  let top_parked_mv = v_parked*1e3
  echo "settle_err_lsb = $&settle_err_lsb"
  echo "settle_err_refn_lsb = $&err_n"
  echo "settle_err_refp_lsb = $&err_p"
  echo "pd_fall_ns = $&pd_fall_ns"
  echo "parkd_delay_ns = $&parkd_delay_ns"
  echo "parkd_wake_ns = $&parkd_wake_ns"
  echo "park_margin = $&park_margin"
  echo "top_dip_mv = $&top_dip_mv"
  echo "top_min_mv = $&top_min_mv"
  echo "top_parked_mv = $&top_parked_mv"
else
  echo "error: an edge or a level could not be measured"
end
.endc
.end
