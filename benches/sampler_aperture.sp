* sampler_aperture.sp    held sample of a moving input, 0.4 to 1.4 V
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
* input, ramps of 0.5 V/us through 0.4, 0.9 and 1.4 V
* --------------------------------------------------------------------------
* Each level is passed rising and then falling, one every 400 ns, as TRK
* falls. A ramp starts 100 ns before the fall, so the tracked plate has
* reached its steady lag.
VIN     vin_src    0  PWL(0 0.350 1n 0.350 216n 0.350 376n 0.430 399n 0.430 401n 0.450 616n 0.450
+                         776n 0.370 799n 0.370 801n 0.850 1016n 0.850 1176n 0.930 1199n 0.930
+                         1201n 0.950 1416n 0.950 1576n 0.870 1599n 0.870 1601n 1.350 1816n 1.350
+                         1976n 1.430 1999n 1.430 2001n 1.450 2216n 1.450 2376n 1.370 2399n 1.370)
RIN     vin_src    VIN    100

* --------------------------------------------------------------------------
* digital inputs
* --------------------------------------------------------------------------
* Each level is tracked for 300 ns and held. The comparator is clocked for
* half a clock period ending 83 ns before the TRK fall, as the controller
* clears its source nodes in cycle 1.
VTRK    trk_src    0  PULSE(0 {dvdd} 15n 1n 1n 299n 400n)
RTRK    trk_src    TRK    50
VCLK    clk_src    0  PULSE(0 {dvdd} 149n 1n 1n 82n 400n)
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
save v(top) v(vin_src) v(trk)
tran 0.1n 2400n 0 0.2n

* The held error is TOP, 30 to 40 ns after each TRK fall, less the source
* at the fall. Half the difference of the rising and falling ramps over
* the slope is the lag of the held sample behind the TRK fall.
let ok = 1
let half = digital/2
let slope = 0.5e6
let levels = vector(3)*0.5 + 0.4
let rise_mv = vector(3)
let fall_mv = vector(3)
let lag_ns = vector(3)
let index = 0
while index < 3
  foreach direction 0 1
    let t_from = (2*index + $direction)*400n + 200n
    let t_fall = -1
    meas tran t_fall WHEN v(trk)=$&half FALL=1 TD=$&t_from > /dev/null
    let t_hold = t_fall + 30n
    let t_hold_end = t_fall + 40n
    let v_top = -1
    let v_in = -1
    meas tran v_top AVG v(top) FROM=$&t_hold TO=$&t_hold_end > /dev/null
    meas tran v_in FIND v(vin_src) AT=$&t_fall > /dev/null
    if t_fall < t_from | v_top < 0 | v_in < 0
      let ok = 0
    end
    if $direction = 0
      let rise_mv[index] = (v_top - v_in)*1e3
    else
      let fall_mv[index] = (v_top - v_in)*1e3
    end
  end
  let lag_ns[index] = (fall_mv[index] - rise_mv[index])*1e-3/(2*slope)*1e9
  let index = index + 1
end

if ok > 0
  let lag_spread_ns = vecmax(lag_ns) - vecmin(lag_ns)
  echo "lag_spread_ns = $&lag_spread_ns"
  echo "levels: $&levels"
  echo "rise_mv: $&rise_mv"
  echo "fall_mv: $&fall_mv"
  echo "lag_ns: $&lag_ns"
else
  echo "error: a held sample could not be measured"
end
.endc
.end
