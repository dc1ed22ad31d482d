* sar_comparator testbench: decision time at +1 mV and -1 mV
* ==========================================================================

* --------------------------------------------------------------------------
* supplies
* --------------------------------------------------------------------------
VAVDD   AVDD_S  0       {vdd}
RAVDD   AVDD_S  AVDD    1
VDVDD   DVDD_S  0       {dvdd}
RDVDD   DVDD_S  DVDD    1
VSS     VSS     0       0

* --------------------------------------------------------------------------
* clock, 6 MHz, high for the first half of each cycle
* --------------------------------------------------------------------------
VCLK    CLK_S   0       PULSE(0 {dvdd} 10n 1n 1n 82.3n 166.7n)
RCLK    CLK_S   CLK     50
XCKBUF  CLK VSS VSS DVDD DVDD CKC        sky130_fd_sc_hd__buf_2

VPARK   PARK_S  0       0
RPARK   PARK_S  PARK    50

* --------------------------------------------------------------------------
* inputs onto the top-plate load
* --------------------------------------------------------------------------
VINP    INP_S   0       DC {vcm}
RINP    INP_S   INP     100
XTOPP   INP VSS         sky130_fd_pr__cap_mim_m3_1  w=56.57  l=56.57
VINN    INN_S   0       DC {vcm}
RINN    INN_S   INN     100
XTOPN   INN VSS         sky130_fd_pr__cap_mim_m3_1  w=56.57  l=56.57

* --------------------------------------------------------------------------
* device under test and its loads
* --------------------------------------------------------------------------
XDUT    INP INN CKC PARK OUTP OUTN AVDD VSS    sar_comparator
XLDP    OUTP VSS VSS DVDD DVDD CAPTP    sky130_fd_sc_hd__buf_1
XLDN    OUTN VSS VSS DVDD DVDD CAPTN    sky130_fd_sc_hd__buf_1

.csparam supply = {vdd}
.csparam digital = {dvdd}
.csparam common = {vcm}

.control
set num_threads=1
save ckc outp outn
let half = supply/2
let clock_half = digital/2
let ok = 1
let worst = 0

* The second cycle is measured, so the first precharge starts from the
* settled state of a previous decision.
foreach polarity 1 -1
  let sign = $polarity
  set side = pos
  if sign < 0
    set side = neg
  end
  let vplus = common + sign*0.5m
  let vminus = common - sign*0.5m
  alter vinp dc = $&vplus
  alter vinn dc = $&vminus
  tran 10p 300n 0 20p

  let t_clock = -1
  let t_win = -1
  let v_lose = -1
  meas tran t_clock WHEN v(ckc)=$&clock_half RISE=1 TD=170n
  if sign > 0
    meas tran t_win WHEN v(outp)=$&half RISE=1 TD=170n
    meas tran v_lose MAX v(outn) FROM=170n TO=258n
  else
    meas tran t_win WHEN v(outn)=$&half RISE=1 TD=170n
    meas tran v_lose MAX v(outp) FROM=170n TO=258n
  end
  if t_clock < 0
    echo "error: no clock edge"
    let ok = 0
  end
  if t_win < 0
    echo "error: the expected output never rose for $side"
    let ok = 0
  end
  if v_lose < 0
    let ok = 0
  end
  if v_lose > half
    echo "error: the wrong output rose for $side"
    let ok = 0
  end

  * both outputs low in precharge, before this decision and after it
  let both = v(outp) + v(outn)
  let v_rest = -1
  meas tran v_rest MAX both FROM=130n TO=175n
  let v_after = -1
  meas tran v_after MAX both FROM=280n TO=300n
  if v_rest < 0 | v_after < 0 | v_rest > 0.1*supply | v_after > 0.1*supply
    echo "error: the outputs do not rest low for $side"
    let ok = 0
  end

  let t_one = (t_win - t_clock)*1e9
  if ok > 0
    echo "t_decide_ns_$side = $&t_one"
    if t_one > worst
      let worst = t_one
    end
  end
  destroy all
end

if ok > 0
  echo "t_decide_ns = $&worst"
end
.endc
.end
