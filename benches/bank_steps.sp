* bank_steps testbench: signed top-plate step of every bank, sar_analog
* ==========================================================================

.include ../analog/sar_analog.spice

* --------------------------------------------------------------------------
* supplies and references
* --------------------------------------------------------------------------
VAVDD   avdd_src   0  {vdd}
VDVDD   dvdd_src   0  {dvdd}
RAVDD   avdd_src   AVDD   1
RDVDD   dvdd_src   DVDD   1
RAVSS   0          AVSS   1
RDVSS   0          DVSS   1
VREFP   vrefp_src  0  {vrefp}
VREFN   vrefn_src  0  {vrefn}
VVCM    vcm_src    0  {vcm}
RREFP   vrefp_src  VREFP  100
RREFN   vrefn_src  VREFN  100
RVCM    vcm_src    VCM    100

* inputs at mid-scale
VINP    vinp_src   0  {vcm}
VINN    vinn_src   0  {vcm}
RINP    vinp_src   VINP   100
RINN    vinn_src   VINN   100

* --------------------------------------------------------------------------
* controller pins
* --------------------------------------------------------------------------
* Tracking ends at 600 ns. The banks are then switched on one at a time,
* 64 first, every 150 ns: first with DIR high (P plate down), then all back
* to VCM and again with DIR low.
.param t_hold  = 600n
.param t_first = 700n
.param t_bank  = 150n
.param t_up    = {t_first + 8*t_bank}
.param t_stop  = {t_up + 7*t_bank + 20n}

VTRK    trk_src    0  PWL(0 0 10n 0 11n {dvdd} {t_hold} {dvdd} {t_hold+1n} 0)
VDIR    dir_src    0  PWL(0 0 650n 0 651n {dvdd} {t_up-100n} {dvdd} {t_up-99n} 0)
VEN6    en6_src    0  PWL(0 0 {t_first+0*t_bank} 0 {t_first+0*t_bank+1n} {dvdd} {t_up-145n} {dvdd} {t_up-144n} 0 {t_up+0*t_bank} 0 {t_up+0*t_bank+1n} {dvdd})
VEN5    en5_src    0  PWL(0 0 {t_first+1*t_bank} 0 {t_first+1*t_bank+1n} {dvdd} {t_up-145n} {dvdd} {t_up-144n} 0 {t_up+1*t_bank} 0 {t_up+1*t_bank+1n} {dvdd})
VEN4    en4_src    0  PWL(0 0 {t_first+2*t_bank} 0 {t_first+2*t_bank+1n} {dvdd} {t_up-145n} {dvdd} {t_up-144n} 0 {t_up+2*t_bank} 0 {t_up+2*t_bank+1n} {dvdd})
VEN3    en3_src    0  PWL(0 0 {t_first+3*t_bank} 0 {t_first+3*t_bank+1n} {dvdd} {t_up-145n} {dvdd} {t_up-144n} 0 {t_up+3*t_bank} 0 {t_up+3*t_bank+1n} {dvdd})
VEN2    en2_src    0  PWL(0 0 {t_first+4*t_bank} 0 {t_first+4*t_bank+1n} {dvdd} {t_up-145n} {dvdd} {t_up-144n} 0 {t_up+4*t_bank} 0 {t_up+4*t_bank+1n} {dvdd})
VEN1    en1_src    0  PWL(0 0 {t_first+5*t_bank} 0 {t_first+5*t_bank+1n} {dvdd} {t_up-145n} {dvdd} {t_up-144n} 0 {t_up+5*t_bank} 0 {t_up+5*t_bank+1n} {dvdd})
VEN0    en0_src    0  PWL(0 0 {t_first+6*t_bank} 0 {t_first+6*t_bank+1n} {dvdd} {t_up-145n} {dvdd} {t_up-144n} 0 {t_up+6*t_bank} 0 {t_up+6*t_bank+1n} {dvdd})
VLOW    low_src    0  0

RTRK    trk_src    TRK    50
RPARK   low_src    PARK   50
RCKC    low_src    CKC    50
REN6    en6_src    EN6    50
REN5    en5_src    EN5    50
REN4    en4_src    EN4    50
REN3    en3_src    EN3    50
REN2    en2_src    EN2    50
REN1    en1_src    EN1    50
REN0    en0_src    EN0    50
RDIR6   dir_src    DIR6   50
RDIR5   dir_src    DIR5   50
RDIR4   dir_src    DIR4   50
RDIR3   dir_src    DIR3   50
RDIR2   dir_src    DIR2   50
RDIR1   dir_src    DIR1   50
RDIR0   dir_src    DIR0   50

* --------------------------------------------------------------------------
* analog path and its comparator loads
* --------------------------------------------------------------------------
XANA AVDD AVSS DVDD DVSS VINP VINN VREFP VREFN VCM TRK PARK CKC
+ EN6 EN5 EN4 EN3 EN2 EN1 EN0 DIR6 DIR5 DIR4 DIR3 DIR2 DIR1 DIR0
+ COMPP COMPN sar_analog
XLDP    COMPP DVSS DVSS DVDD DVDD LOADP  sky130_fd_sc_hd__buf_1
XLDN    COMPN DVSS DVSS DVDD DVDD LOADN  sky130_fd_sc_hd__buf_1

.csparam lsb     = {(vrefp-vrefn)/128}
.csparam t_first = {t_first}
.csparam t_bank  = {t_bank}
.csparam t_up    = {t_up}
.csparam t_stop  = {t_stop}

.control
set num_threads=1
option klu
save v(xana.topp) v(xana.topn)
tran 0.5n $&t_stop 0 2n
let ok = 1

* --------------------------------------------------------------------------
* settled differential level 5 ns before each switching edge
* --------------------------------------------------------------------------
* Eight levels a pass: before bank 64 and after each bank.
let level = vector(16)
let pass = 0
while pass < 2
  let start = t_first
  if pass = 1
    let start = t_up
  end
  let k = 0
  while k < 8
    let t_read = start + k*t_bank - 5n
    let v_p = -9
    let v_n = -9
    meas tran v_p FIND v(xana.topp) AT=$&t_read > /dev/null
    meas tran v_n FIND v(xana.topn) AT=$&t_read > /dev/null
    if v_p < -1 | v_n < -1
      echo "error: a level measure failed at $&t_read s"
      let ok = 0
    end
    let level[8*pass + k] = (v_p - v_n)/lsb
    let k = k + 1
  end
  let pass = pass + 1
end

* --------------------------------------------------------------------------
* steps against 2^k, the array gain taken out
* --------------------------------------------------------------------------
* DIR high moves the P plate down, so the ideal step is -2^k in the first
* pass and +2^k in the second. Each pass is scaled by its own sum, so the
* figure is the ratio of the banks, and the gain error is printed apart.
let worst = 0
let worst_bit = -1
let gain_sum = 0
let pass = 0
while pass < 2
  let sign = -1
  if pass = 1
    let sign = 1
  end
  let total = 0
  let k = 0
  while k < 7
    let step = level[8*pass + k + 1] - level[8*pass + k]
    let total = total + sign*step
    let k = k + 1
  end
  if total < 64
    echo "error: the banks move the plates by $&total LSB in all, 127 expected"
    let ok = 0
  end
  let scale = 127/total
  let gain_sum = gain_sum + total
  let k = 0
  while k < 7
    let bit = 6 - k
    let ideal = sign*2^bit
    let step = level[8*pass + k + 1] - level[8*pass + k]
    let error = abs(step*scale - ideal)
    if error > worst
      let worst = error
      let worst_bit = bit
    end
    let step_r = floor(step*1000 + 0.5)/1000
    if pass = 0
      echo "step_down_$&bit = $&step_r"
    else
      echo "step_up_$&bit = $&step_r"
    end
    let k = k + 1
  end
  let pass = pass + 1
end

let gain_err_pct = (gain_sum/254 - 1)*100
if ok > 0
  echo "gain_err_pct = $&gain_err_pct"
  echo "worst_bit = $&worst_bit"
  echo "ratio_err_lsb = $&worst"
end
.endc
.end
