* sar_comparator testbench: input offset from a binary search in one transient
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
.param period  = 166.7n
.param cycles  = 18
VCLK    CLK_S   0       PULSE(0 {dvdd} 10n 1n 1n 82.3n {period})
RCLK    CLK_S   CLK     50
XCKBUF  CLK VSS VSS DVDD DVDD CKC        sky130_fd_sc_hd__buf_2

VPARK   PARK_S  0       0
RPARK   PARK_S  PARK    50

* --------------------------------------------------------------------------
* differential input, a binary search
* --------------------------------------------------------------------------
* The search starts at 0 V. Each level is held for two cycles and only the
* second decision is read, because the first one after a large step still
* carries the previous decision. On the first tt sample an input 1.9 mV
* below the offset read high right after a cycle 34 mV below it. After
* each read the input moves toward the decision level, by 8 mV first and
* half as far each time, so the ninth level lies within 0.0625 mV of the
* offset and the search spans +-16 mV. A level lands 126 ns after a rising
* clock edge, in the precharge half.
.param first   = 8m
.param t_end   = {10n + cycles*period}

* The decision is latched 82.5 ns into the cycle, just after the read.
* From 100 ns to 118 ns of every second cycle, in the precharge half, a
* current moves the search node by exactly one step: down after a high
* decision, up after a low one.
.param t_latch = {10n + 82.5n}
.param t_move  = {10n + period + 100n}
.param width   = 18n
.param c_step  = 1p
VLATCH  LATCH   0       PULSE(0 1 {t_latch} 100p 100p 2n {period})
VMOVE   MOVE    0       PULSE(0 1 {t_move} 1n 1n {width} {2*period})
BSIZE   SIZE    0       V = {first}*pow(0.5, max(0, floor((time - {t_move} + 20n)/(2*{period}))))

AREAD   [%v(OUTP) %v(LATCH)]  [outp_d latch_d]  read_bridge
ALATCH  outp_d  latch_d  NULL  NULL  high_d  NULL  decision
AHIGH   [high_d]  [HIGH]  level_bridge
.model read_bridge  adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model decision     d_dff       clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p
.model level_bridge dac_bridge  out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

* The search node has no DC path but the 1 Tohm, whose droop over the run
* is far below a microvolt.
BSTEP   0       SEARCH  I = {c_step/(width + 1n)}*v(MOVE)*v(SIZE)*(1 - 2*v(HIGH))
CSTEP   SEARCH  0       {c_step}
RHOLD   SEARCH  0       1e12

BINP    INP_S   0       V = {vcm} + 0.5*v(SEARCH)
BINN    INN_S   0       V = {vcm} - 0.5*v(SEARCH)

* --------------------------------------------------------------------------
* inputs onto the top-plate load
* --------------------------------------------------------------------------
RINP    INP_S   INP     100
XTOPP   INP VSS         sky130_fd_pr__cap_mim_m3_1  w=56.57  l=56.57
RINN    INN_S   INN     100
XTOPN   INN VSS         sky130_fd_pr__cap_mim_m3_1  w=56.57  l=56.57

* --------------------------------------------------------------------------
* device under test and its loads
* --------------------------------------------------------------------------
XDUT    INP INN CKC PARK OUTP OUTN AVDD VSS    sar_comparator
XLDP    OUTP VSS VSS DVDD DVDD CAPTP    sky130_fd_sc_hd__buf_1
XLDN    OUTN VSS VSS DVDD DVDD CAPTN    sky130_fd_sc_hd__buf_1

.csparam supply = {vdd}
.csparam period = {period}
.csparam cycles = {cycles}
.csparam t_end  = {t_end}
.csparam first  = {first}

.control
set num_threads=1
save ckc outp outn inp inn

* The detectors see about 2.6 times the input difference, which for the
* last search steps is close to the Newton tolerance, so reltol and chgtol
* are tightened. Looser values (reltol 5e-4, or the default chgtol) gave
* extra flips or moved the offset by 0.5 mV on a 0.5 mV staircase.
option reltol=1e-4 chgtol=1e-15
tran 50p $&t_end 0 1n
let half = supply/2

* --------------------------------------------------------------------------
* read the second decision of each level just before the clock falls
* --------------------------------------------------------------------------
* A cycle where both outputs are low reads as 0, as the controller does.
* Every low read must lie below every high read, which is the single
* transition of a monotonic comparator, and both must occur.
let ok = 1
let below = -1e3
let above = 1e3
let step = first*1e3
let last_vd = 0
let last_bit = 0
let k = 1
while k < cycles
  let t_read = 10n + k*period + 82n
  let vp = -9
  let vn = -9
  let vdp = -9
  let vdn = -9
  meas tran vp FIND v(outp) AT=$&t_read
  meas tran vn FIND v(outn) AT=$&t_read
  meas tran vdp FIND v(inp) AT=$&t_read
  meas tran vdn FIND v(inn) AT=$&t_read
  if vp < -1 | vn < -1 | vdp < -1 | vdn < -1
    echo "error: a measure failed in cycle $&k"
    let ok = 0
  end
  let bit = 0
  if vp > half
    let bit = 1
  end
  if vp > half & vn > half
    echo "error: both outputs high in cycle $&k"
    let ok = 0
  end
  let vd = (vdp - vdn)*1e3

  * level reached
  let target = 0
  if k > 1
    let target = last_vd + (1 - 2*last_bit)*step
    let step = step/2
  end
  if abs(vd - target) > 0.002 + 0.01*abs(step)
    echo "error: input $&target mV not reached in cycle $&k, $&vd mV read"
    let ok = 0
  end

  if bit = 1 & vd < above
    let above = vd
  end
  if bit = 0 & vd > below
    let below = vd
  end
  let last_vd = vd
  let last_bit = bit
  let k = k + 2
end

if above > 100 | below < -100
  echo "error: no transition inside the search range of +-16 mV"
  let ok = 0
end
let gap = above - below
echo "gap_mv = $&gap"
if gap <= 0
  echo "error: a low read lies above a high read, no single transition"
  let ok = 0
end
if gap > 0.1
  echo "error: the search ended $&gap mV wide"
  let ok = 0
end
if ok > 0
  let offset = (above + below)/2
  let offset_r = floor(offset*10 + 0.5)/10
  echo "offset_mv = $&offset_r"
end
.endc
.end
