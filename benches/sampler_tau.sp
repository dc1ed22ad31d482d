* sampler_tau.sp    sar_sampler tracking time constant, 0.4 to 1.4 V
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
* input, a staircase of 100 mV steps from 0.3 to 1.4 V
* --------------------------------------------------------------------------
VIN     vin_src    0  PWL(0 0.3 200n 0.3 201n 0.4 350n 0.4 351n 0.5 500n 0.5
+                         501n 0.6 650n 0.6 651n 0.7 800n 0.7 801n 0.8
+                         950n 0.8 951n 0.9 1100n 0.9 1101n 1.0 1250n 1.0
+                         1251n 1.1 1400n 1.1 1401n 1.2 1550n 1.2 1551n 1.3
+                         1700n 1.3 1701n 1.4 1850n 1.4)
RIN     vin_src    VIN    100

* --------------------------------------------------------------------------
* digital inputs
* --------------------------------------------------------------------------
VTRK    trk_src    0  PWL(0 0 10n 0 11n {dvdd})
RTRK    trk_src    TRK    50
VLOW    low_src    0  0
RPARKD  low_src    PARKD  50
REN     low_src    EN     50
RDIR    low_src    DIR    50
RPARK   low_src    PARK   50
RCKC    low_src    CKC    50

* --------------------------------------------------------------------------
* sampler, array with its drivers, comparator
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

.control
set num_threads=1
save v(top)
tran 0.1n 1850n 0 0.2n

* Each step is read on its tail, between 1/e and 1/e^3 of the settled step,
* so the figure is the time constant at the level the step ends on.
let ok = 1
let levels = vector(11)*0.1 + 0.4
let taus = vector(11)
let v_before = -1
meas tran v_before AVG v(top) FROM=190n TO=200n > /dev/null
if v_before < 0
  let ok = 0
end
let index = 0
while index < 11
  let t_step = 201n + index*150n
  let t_from = t_step + 139n
  let t_to = t_step + 149n
  let v_final = -1
  meas tran v_final AVG v(top) FROM=$&t_from TO=$&t_to > /dev/null
  let step = v_final - v_before
  let level_a = v_final - step*exp(-1)
  let level_b = v_final - step*exp(-3)
  let t_a = -1
  let t_b = -1
  meas tran t_a WHEN v(top)=$&level_a RISE=1 TD=$&t_step > /dev/null
  meas tran t_b WHEN v(top)=$&level_b RISE=1 TD=$&t_step > /dev/null
  if step < 0.05
    let ok = 0
  end
  if t_a < t_step
    let ok = 0
  end
  if t_b < t_a
    let ok = 0
  end
  let taus[index] = (t_b - t_a)/2*1e9
  let v_before = v_final
  let index = index + 1
end

if ok > 0
  let tau_ns_0v4 = taus[0]
  let tau_ns_0v9 = taus[5]
  let tau_ns_1v4 = taus[10]
  let tau_ns = vecmax(taus)
  let tau_spread_ns = vecmax(taus) - vecmin(taus)
  let tau_worst_v = -1
  let index = 0
  while index < 11
    if taus[index] = tau_ns
      let tau_worst_v = levels[index]
    end
    let index = index + 1
  end
  echo "tau_ns_0v4 = $&tau_ns_0v4"
  echo "tau_ns_0v9 = $&tau_ns_0v9"
  echo "tau_ns_1v4 = $&tau_ns_1v4"
  echo "tau_ns = $&tau_ns"
  echo "tau_spread_ns = $&tau_spread_ns"
  echo "tau_worst_v = $&tau_worst_v"
  echo "taus over 0.4 to 1.4 V in 0.1 V steps: $&taus"
else
  echo "error: a tracking step could not be measured"
end
.endc
.end
