* sampler_hold.sp    held-sample error and comparator kick, 0.4 to 1.4 V
* ==========================================================================

.include ../analog/sar_sampler.spice
.include ../analog/sar_cdac.spice
.include ../analog/sar_driver.spice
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

* --------------------------------------------------------------------------
* input, six levels from 0.4 to 1.4 V, one every 560 ns
* --------------------------------------------------------------------------
VIN     vin_src    0  PWL(0 0.4 570n 0.4 571n 0.6 1130n 0.6 1131n 0.8
+                         1690n 0.8 1691n 1.0 2250n 1.0 2251n 1.2
+                         2810n 1.2 2811n 1.4 3370n 1.4)
RIN     vin_src    VIN    100

* --------------------------------------------------------------------------
* digital inputs
* --------------------------------------------------------------------------
* Each level is tracked for 300 ns and held. One CKC pulse of half a clock
* period follows 83 ns after the TRK fall, as in a conversion.
VTRK    trk_src    0  PULSE(0 {dvdd} 15n 1n 1n 299n 560n)
RTRK    trk_src    TRK    50
VCLK    clk_src    0  PULSE(0 {dvdd} 398n 1n 1n 82n 560n)
RCLK    clk_src    CLK    50
XCKBUF  CLK DVSS DVSS DVDD DVDD CKC  sky130_fd_sc_hd__buf_2
VLOW    low_src    0  0
RPARKD  low_src    PARKD  50
REN     low_src    EN     50
RDIR    low_src    DIR    50
RPARK   low_src    PARK   50

* --------------------------------------------------------------------------
* sampler, array with its drivers at VCM, comparator
* --------------------------------------------------------------------------
XSMP    VIN TOP TRK PARKD DVDD DVSS AVSS  sar_sampler
XDAC    TOP B6 B5 B4 B3 B2 B1 B0 AVSS     sar_cdac
CWTOP   TOP AVSS  29f                     $ top-plate routing, wire estimate as in the parent
XDRV6   B6 EN DIR PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=16
XDRV5   B5 EN DIR PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=12
XDRV4   B4 EN DIR PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=8
XDRV3   B3 EN DIR PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=6
XDRV2   B2 EN DIR PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=4
XDRV1   B1 EN DIR PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=2
XDRV0   B0 EN DIR PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=2
XCMP    TOP VCM CKC PARK OUTP OUTN AVDD AVSS  sar_comparator
XLDP    OUTP DVSS DVSS DVDD DVDD LOADP  sky130_fd_sc_hd__buf_1
XLDN    OUTN DVSS DVSS DVDD DVDD LOADN  sky130_fd_sc_hd__buf_1

.csparam digital = {dvdd}

.control
set num_threads=1
save v(top) v(vin) v(trk)
tran 0.1n 3370n 0 0.2n

* The held error is TOP less VIN 30 to 40 ns after each TRK fall. The kick
* is what one CKC pulse leaves on TOP, read 40 ns after CKC falls.
let ok = 1
let half = digital/2
let levels = vector(6)*0.2 + 0.4
let hold_mv = vector(6)
let kick_mv = vector(6)
let index = 0
while index < 6
  let t_from = index*560n + 200n
  let t_fall = -1
  meas tran t_fall WHEN v(trk)=$&half FALL=1 TD=$&t_from > /dev/null
  let t_hold = t_fall + 30n
  let t_hold_end = t_fall + 40n
  let t_kick = t_fall + 205n
  let t_kick_end = t_fall + 215n
  let v_top = -1
  let v_in = -1
  let v_kick = -1
  meas tran v_top AVG v(top) FROM=$&t_hold TO=$&t_hold_end > /dev/null
  meas tran v_in AVG v(vin) FROM=$&t_hold TO=$&t_hold_end > /dev/null
  meas tran v_kick AVG v(top) FROM=$&t_kick TO=$&t_kick_end > /dev/null
  if t_fall < t_from | v_top < 0 | v_in < 0 | v_kick < 0
    let ok = 0
  end
  let hold_mv[index] = (v_top - v_in)*1e3
  let kick_mv[index] = (v_kick - v_top)*1e3
  let index = index + 1
end

if ok > 0
  let hold_spread_mv = vecmax(hold_mv) - vecmin(hold_mv)
  let kick_spread_mv = vecmax(kick_mv) - vecmin(kick_mv)
  echo "hold_spread_mv = $&hold_spread_mv"
  echo "kick_spread_mv = $&kick_spread_mv"
  echo "levels: $&levels"
  echo "hold_mv: $&hold_mv"
  echo "kick_mv: $&kick_mv"
else
  echo "error: a held level could not be measured"
end
.endc
.end
