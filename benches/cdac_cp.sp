* cdac_cp.sp    top-plate parasitic of sar_cdac, in units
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
VIN     vin_src    0  {vcm}
RIN     vin_src    VIN    100

* --------------------------------------------------------------------------
* digital inputs: holding, bottom plates at VCM, comparator precharged
* --------------------------------------------------------------------------
VLOW    low_src    0  0
RTRK    low_src    TRK    50
RPARKD  low_src    PARKD  50
REN     low_src    EN     50
RDIR    low_src    DIR    50
RPARK   low_src    PARK   50
RCKC    low_src    CKC    50

* --------------------------------------------------------------------------
* one top plate as built, probed with an AC current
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

* The held top plate has no DC path of its own. A 10 Gohm bias sets its
* operating point and is 400000 times the probe's reactance at 1 MHz.
VBIAS   bias_src   0  {vcm}
RBIAS   bias_src   TOP    10G
ITOP    0          TOP    DC 0 AC 1

* --------------------------------------------------------------------------
* a bare array driven on its top plate, every pin through a 0 V probe
* --------------------------------------------------------------------------
VBTOP   BTOP       0  DC {vcm} AC 1
XBARE   BTOP PB6 PB5 PB4 PB3 PB2 PB1 PB0 PAVSS  sar_cdac
VPB6    PB6        0  {vcm}
VPB5    PB5        0  {vcm}
VPB4    PB4        0  {vcm}
VPB3    PB3        0  {vcm}
VPB2    PB2        0  {vcm}
VPB1    PB1        0  {vcm}
VPB0    PB0        0  {vcm}
VPAVSS  PAVSS      0  0

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6

* bank and unit capacitances from the probe currents
let c_bank = vector(7)
let c_bank[0] = imag(i(vpb6))/omega
let c_bank[1] = imag(i(vpb5))/omega
let c_bank[2] = imag(i(vpb4))/omega
let c_bank[3] = imag(i(vpb3))/omega
let c_bank[4] = imag(i(vpb2))/omega
let c_bank[5] = imag(i(vpb1))/omega
let c_bank[6] = imag(i(vpb0))/omega
let c_units = mean(c_bank)*length(c_bank)
let c_unit = c_bank[6]

let c_ct = imag(i(vpavss))/omega

* everything on the built top plate, at the common mode and at both ends
let c_top = imag(1/v(top))/omega
let c_p = c_top - c_units - c_ct
alter vin dc = 0.4
alter vbias dc = 0.4
ac lin 1 1meg 1meg
let c_low = imag(1/v(top))
alter vin dc = 1.4
alter vbias dc = 1.4
ac lin 1 1meg 1meg
let c_high = imag(1/v(top))
setplot ac1
let c_p_low = ac2.c_low/omega - c_units - c_ct
let c_p_high = ac3.c_high/omega - c_units - c_ct

let ok = 1
if c_unit < 1e-15
  let ok = 0
end
if c_ct < 0
  let ok = 0
end
if c_p < 0
  let ok = 0
end
if c_p_low < 0
  let ok = 0
end
if c_p_high < 0
  let ok = 0
end

* The sampled charge passes through Cp from the input level back to VCM,
* so the gain takes Cp averaged over the input range. Code 247 sits
* 119.5 LSB from mid-scale.
let c_p_mean = (c_p_low + 2*c_p + c_p_high)/4
let c_p_worst = max(c_p, max(c_p_low, c_p_high))
let gain_err = (c_p_mean + c_ct - c_unit)/(128*c_unit)

if ok > 0
  let cp_ff = c_p*1e15
  let cp_ff_0v4 = c_p_low*1e15
  let cp_ff_1v4 = c_p_high*1e15
  let cunit_ff = c_unit*1e15
  let ct_ff = c_ct*1e15
  let cp_units = c_p_worst/c_unit
  let cp_units_0v9 = c_p/c_unit
  let ctot_units = c_top/c_unit
  let banks_units = c_units/c_unit
  let gain_err_pct = gain_err*100
  let gain_err_lsb_247 = gain_err*119.5
  echo "cp_ff = $&cp_ff"
  echo "cp_ff_0v4 = $&cp_ff_0v4"
  echo "cp_ff_1v4 = $&cp_ff_1v4"
  echo "cunit_ff = $&cunit_ff"
  echo "ct_ff = $&ct_ff"
  echo "cp_units = $&cp_units"
  echo "cp_units_0v9 = $&cp_units_0v9"
  echo "ctot_units = $&ctot_units"
  echo "banks_units = $&banks_units"
  echo "gain_err_pct = $&gain_err_pct"
  echo "gain_err_lsb_247 = $&gain_err_lsb_247"
else
  echo "error: a capacitance could not be read"
end
.endc
.end
