* sar_sampler testbench: tracking time constant at 0.4, 0.9 and 1.4 V
* ==========================================================================

.include ../analog/sar_sampler.spice
.include ../analog/sar_cdac.spice
.include ../analog/sar_driver.spice
.include ../analog/sar_comparator.spice

* --------------------------------------------------------------------------
* supplies and references
* --------------------------------------------------------------------------
VDD     vdd_src    0  {vdd}
RAVDD   vdd_src    AVDD   1
RDVDD   vdd_src    DVDD   1
RAVSS   0          AVSS   1
RDVSS   0          DVSS   1
VREFP   vrefp_src  0  {vrefp}
VREFN   vrefn_src  0  {vrefn}
VVCM    vcm_src    0  {vcm}
RREFP   vrefp_src  VREFP  100
RREFN   vrefn_src  VREFN  100
RVCM    vcm_src    VCM    100

* --------------------------------------------------------------------------
* input, 100 mV steps onto each level
* --------------------------------------------------------------------------
VIN     vin_src    0  PWL(0 0.3 300n 0.3 301n 0.4 700n 0.4 701n 0.8 1000n 0.8 1001n 0.9
+                         1400n 0.9 1401n 1.3 1700n 1.3 1701n 1.4 2000n 1.4)
RIN     vin_src    VIN    100

* --------------------------------------------------------------------------
* digital inputs
* --------------------------------------------------------------------------
VTRK    trk_src    0  PWL(0 0 10n 0 11n {vdd})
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
CWTOP   TOP AVSS  20f                     $ top-plate routing, wire estimate as in the parent
XDRV6   B6 EN DIR PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=8
XDRV5   B5 EN DIR PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=6
XDRV4   B4 EN DIR PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=4
XDRV3   B3 EN DIR PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=3
XDRV2   B2 EN DIR PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=2
XDRV1   B1 EN DIR PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=1
XDRV0   B0 EN DIR PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=1
XCMP    TOP VCM CKC PARK OUTP OUTN AVDD AVSS  sar_comparator
XLDP    OUTP DVSS DVSS DVDD DVDD LOADP  sky130_fd_sc_hd__buf_1
XLDN    OUTN DVSS DVSS DVDD DVDD LOADN  sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(top) v(vin)
tran 0.05n 2000n 0 0.1n

* Each step is read on its tail, between 1/e and 1/e^3 of the 100 mV step,
* so the figure is the small-signal time constant at the level.
let ok = 1
let taus = vector(3)
let starts = vector(3)
let starts[0] = 301n
let starts[1] = 1001n
let starts[2] = 1701n
let index = 0
while index < 3
  let t_step = starts[index]
  let t_end = t_step + 299n
  let t_from = t_end - 10n
  let v_final = -1
  meas tran v_final AVG v(top) FROM=$&t_from TO=$&t_end
  let level_a = v_final - 0.1*exp(-1)
  let level_b = v_final - 0.1*exp(-3)
  let t_a = -1
  let t_b = -1
  meas tran t_a WHEN v(top)=$&level_a RISE=1 TD=$&t_step
  meas tran t_b WHEN v(top)=$&level_b RISE=1 TD=$&t_step
  if v_final < 0
    let ok = 0
  end
  if t_a < t_step
    let ok = 0
  end
  if t_b < t_a
    let ok = 0
  end
  let taus[index] = (t_b - t_a)/2*1e9
  let index = index + 1
end

if ok > 0
  let tau_ns_0v4 = taus[0]
  let tau_ns_0v9 = taus[1]
  let tau_ns_1v4 = taus[2]
  let tau_spread_ns = vecmax(taus) - vecmin(taus)
  echo "tau_ns_0v4 = $&tau_ns_0v4"
  echo "tau_ns_0v9 = $&tau_ns_0v9"
  echo "tau_ns_1v4 = $&tau_ns_1v4"
  echo "tau_spread_ns = $&tau_spread_ns"
else
  echo "error: a tracking step could not be measured"
end
.endc
.end
