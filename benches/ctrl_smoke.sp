* ctrl_smoke: controller co-simulation check, a development aid and not a bench of the IP
* ==========================================================================

.include analog/sar_ctrl_cosim.spice

.param period = 166.667n
.param edge   = 100n
.csparam half = {vdd/2}
.csparam tclk = {period}

* supplies
VDVDD DVDD_SRC 0     {vdd}
RDVDD DVDD_SRC DVDD  1
VDVSS DVSS_SRC 0     0
RDVSS DVSS_SRC DVSS  1

* clock, START and PD through 50 ohm and the parent's interface buffers
VCLK   CLK_SRC   0 PULSE(0 {vdd} {edge} 1n 1n {period/2-1n} {period})
VSTART START_SRC 0 PWL(0 0 520n 0 521n {vdd})
VPD    PD_SRC    0 PWL(0 0 {edge+56.3*period} 0 {edge+56.3*period+1n} {vdd}
+                      {edge+60.4*period} {vdd} {edge+60.4*period+1n} 0)
RCLK   CLK_SRC   CLK_PIN   50
RSTART START_SRC START_PIN 50
RPD    PD_SRC    PD_PIN    50
XBCLK   CLK_PIN   DVSS DVSS DVDD DVDD CLK   sky130_fd_sc_hd__buf_2
XBSTART START_PIN DVSS DVSS DVDD DVDD START sky130_fd_sc_hd__buf_2
XBPD    PD_PIN    DVSS DVSS DVDD DVDD PD    sky130_fd_sc_hd__buf_2

* comparator stand-in
* CODE is the answer of each conversion. RESIDUE is the held input in LSB
* less the DAC, read from the controller's own EN and DIR. One output rises
* 20 ns after CKC and both fall with it.
VCODE CODE 0 PWL(0 165
+  {edge+15.25*period} 165 {edge+15.25*period+1n} 90
+  {edge+27.25*period} 90  {edge+27.25*period+1n} 255
+  {edge+39.25*period} 255 {edge+39.25*period+1n} 1
+  {edge+51.25*period} 1   {edge+51.25*period+1n} 200
+  {edge+58.00*period} 200 {edge+58.00*period+1n} 60)
BRESIDUE RESIDUE 0 V = v(CODE) + 0.5 - 128
+  - 64*v(EN6)*(2*v(DIR6)-{vdd})/({vdd}*{vdd}) - 32*v(EN5)*(2*v(DIR5)-{vdd})/({vdd}*{vdd})
+  - 16*v(EN4)*(2*v(DIR4)-{vdd})/({vdd}*{vdd}) -  8*v(EN3)*(2*v(DIR3)-{vdd})/({vdd}*{vdd})
+  -  4*v(EN2)*(2*v(DIR2)-{vdd})/({vdd}*{vdd}) -  2*v(EN1)*(2*v(DIR1)-{vdd})/({vdd}*{vdd})
+  -  1*v(EN0)*(2*v(DIR0)-{vdd})/({vdd}*{vdd})
ACMPIN  [%v(CKC) %v(RESIDUE)] [ckc_d above_d] compare_bridge
.model compare_bridge adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
AOUTP   [ckc_d above_d]  outp_d decide_gate
AOUTN   [ckc_d ~above_d] outn_d decide_gate
.model decide_gate d_and rise_delay=20n fall_delay=2n
ACMPOUT [outp_d outn_d] [OUTP_SRC OUTN_SRC] compare_out
.model compare_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n
ROUTP OUTP_SRC OUTP_PIN 50
ROUTN OUTN_SRC OUTN_PIN 50
XBOUTP OUTP_PIN DVSS DVSS DVDD DVDD COMPP sky130_fd_sc_hd__buf_1
XBOUTN OUTN_PIN DVSS DVSS DVDD DVDD COMPN sky130_fd_sc_hd__buf_1

* controller
XCTRL CLK START PD COMPP COMPN TRK PARK CKC EN6 EN5 EN4 EN3 EN2 EN1 EN0
+     DIR6 DIR5 DIR4 DIR3 DIR2 DIR1 DIR0 D7 D6 D5 D4 D3 D2 D1 D0 EOC DVDD DVSS sar_ctrl_dig

* next-stage loads, estimates
CTRK  TRK  0 20f
CPARK PARK 0 20f
CCKC  CKC  0 10f
CEN6  EN6  0 10f
CEN5  EN5  0 10f
CEN4  EN4  0 10f
CEN3  EN3  0 10f
CEN2  EN2  0 10f
CEN1  EN1  0 10f
CEN0  EN0  0 10f
CDIR6 DIR6 0 10f
CDIR5 DIR5 0 10f
CDIR4 DIR4 0 10f
CDIR3 DIR3 0 10f
CDIR2 DIR2 0 10f
CDIR1 DIR1 0 10f
CDIR0 DIR0 0 10f
CD7   D7   0 10f
CD6   D6   0 10f
CD5   D5   0 10f
CD4   D4   0 10f
CD3   D3   0 10f
CD2   D2   0 10f
CD1   D1   0 10f
CD0   D0   0 10f
CEOC  EOC  0 10f

.save v(CLK) v(START) v(PD) v(TRK) v(PARK) v(CKC) v(EOC)
+     v(EN6) v(EN5) v(EN4) v(EN3) v(EN2) v(EN1) v(EN0)
+     v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)

.control
set num_threads=1

tran 1n 13u

* conversion length
meas tran t_start  WHEN v(START)=$&half RISE=1
meas tran t_opened WHEN v(CLK)=$&half RISE=1 TD=$&t_start
meas tran t_eoc1   WHEN v(EOC)=$&half RISE=1
let cycles_exact = (t_eoc1 - t_opened)/tclk
let cycles = floor(cycles_exact + 0.5)
let eoc_after_edge_ns = (t_eoc1 - t_opened - cycles*tclk)*1e9
echo "cycles = $&cycles"
echo "eoc_after_edge_ns = $&eoc_after_edge_ns"

* codes read at each EOC, the fifth after the wake
* A failed measure keeps its old value, so an EOC that never came is
* counted through t_read.
let expected = vector(5)
let expected[0] = 165
let expected[1] = 90
let expected[2] = 255
let expected[3] = 1
let expected[4] = 60
let code_errors = 0
let k = 1
repeat 5
  let t_read = 0
  meas tran t_read WHEN v(EOC)=$&half FALL=$&k
  meas tran b7 FIND v(D7) WHEN v(EOC)=$&half FALL=$&k
  meas tran b6 FIND v(D6) WHEN v(EOC)=$&half FALL=$&k
  meas tran b5 FIND v(D5) WHEN v(EOC)=$&half FALL=$&k
  meas tran b4 FIND v(D4) WHEN v(EOC)=$&half FALL=$&k
  meas tran b3 FIND v(D3) WHEN v(EOC)=$&half FALL=$&k
  meas tran b2 FIND v(D2) WHEN v(EOC)=$&half FALL=$&k
  meas tran b1 FIND v(D1) WHEN v(EOC)=$&half FALL=$&k
  meas tran b0 FIND v(D0) WHEN v(EOC)=$&half FALL=$&k
  let high = 128*(b7 gt half) + 64*(b6 gt half) + 32*(b5 gt half) + 16*(b4 gt half)
  let code = high + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
  let wanted = expected[k-1]
  let code_errors = code_errors + (code ne wanted) + (t_read eq 0)
  echo "code$&k = $&code"
  echo "expected$&k = $&wanted"
  let k = k + 1
end

* back-to-back spacing of the first four conversions
meas tran t_eoc4 WHEN v(EOC)=$&half RISE=4
let spacing_cycles = (t_eoc4 - t_eoc1)/(3*tclk)
echo "spacing_cycles = $&spacing_cycles"

* power-down entry in conversion five
meas tran t_pd_rise   WHEN v(PD)=$&half RISE=1
meas tran t_pd_fall   WHEN v(PD)=$&half FALL=1
meas tran t_park_rise WHEN v(PARK)=$&half RISE=2
meas tran t_park_fall WHEN v(PARK)=$&half FALL=2
let park_delay_ns = (t_park_rise - t_pd_rise)*1e9
let from_pd = t_pd_rise + 2n
meas tran trk_min_pd MIN v(TRK) FROM=$&from_pd TO=$&t_pd_fall
meas tran ckc_max_pd MAX v(CKC) FROM=$&from_pd TO=$&t_pd_fall
meas tran eoc_max_pd MAX v(EOC) FROM=$&t_pd_rise TO=$&t_park_fall
meas tran en6_max_pd MAX v(EN6) FROM=$&from_pd TO=$&t_pd_fall
meas tran en0_max_pd MAX v(EN0) FROM=$&from_pd TO=$&t_pd_fall
meas tran d7_max_pd  MAX v(D7)  FROM=$&from_pd TO=$&t_pd_fall
meas tran d0_max_pd  MAX v(D0)  FROM=$&from_pd TO=$&t_pd_fall
echo "park_delay_ns = $&park_delay_ns"
echo "pd_trk_min_v = $&trk_min_pd"
echo "pd_ckc_max_v = $&ckc_max_pd"
echo "pd_eoc_max_v = $&eoc_max_pd"
let en_max_pd = max(en6_max_pd, en0_max_pd)
let d_max_pd = max(d7_max_pd, d0_max_pd)
echo "pd_en_max_v = $&en_max_pd"
echo "pd_d_max_v = $&d_max_pd"

* wake
meas tran t_trk_fall WHEN v(TRK)=$&half FALL=1 TD=$&t_pd_fall
let wake_park_cycles = (t_park_fall - t_pd_fall)/tclk
let wake_start_cycles = (t_trk_fall - t_pd_fall)/tclk - 2.5
echo "wake_park_cycles = $&wake_park_cycles"
echo "wake_start_cycles = $&wake_start_cycles"
echo "code_errors = $&code_errors"
.endc
.end
