* sar_comparator testbench: input offset from a slow differential staircase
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
.param cycles  = 66
VCLK    CLK_S   0       PULSE(0 {dvdd} 10n 1n 1n 82.3n {period})
RCLK    CLK_S   CLK     50
XCKBUF  CLK VSS VSS DVDD DVDD CKC        sky130_fd_sc_hd__buf_2

VPARK   PARK_S  0       0
RPARK   PARK_S  PARK    50

* --------------------------------------------------------------------------
* differential staircase, -16 mV to +16 mV in 0.5 mV steps
* --------------------------------------------------------------------------
* Each side is a ramp less a sawtooth of the same slope, which leaves flat
* steps of 0.25 mV a side. A step takes the sawtooth's 1 ns fall and lands
* 125 ns after a rising clock edge, in the precharge half. Cycle 0 is a
* warm-up at the first level, and cycles 1 to 65 are read.
.param half_step = 0.25m
.param first     = 8m
.param t_step    = 136n
.param t_end     = {10n + cycles*period}
.param ramp_end  = {half_step*(t_end - t_step)/period}

VCMP    CMP     0       {vcm - first}
VRAMPP  RMPP    CMP     PWL(0 0 {t_step} 0 {t_end} {ramp_end})
VSAWP   INP_S   RMPP    PULSE(0 {-half_step} {t_step} {period - 1n} 1n 0 {period})
VCMN    CMN     0       {vcm + first}
VRAMPN  RMPN    CMN     PWL(0 0 {t_step} 0 {t_end} {-ramp_end})
VSAWN   INN_S   RMPN    PULSE(0 {half_step} {t_step} {period - 1n} 1n 0 {period})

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

.control
set num_threads=1
save ckc outp outn inp inn

* A 0.5 mV input step parts the two ramps by little more than 1 mV at the
* detectors, so reltol and chgtol are tightened. Looser values (reltol 5e-4,
* or the default chgtol) gave extra flips or moved the offset by 0.5 mV.
option reltol=1e-4 chgtol=1e-15
tran 50p $&t_end 0 1n
let half = supply/2

* --------------------------------------------------------------------------
* read each decision just before the clock falls
* --------------------------------------------------------------------------
* A cycle where both outputs are low reads as 0, as the controller does.
let ok = 1
let flips = 0
let offset = 0
let previous = -1
let last_vd = 0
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
  let vd = -16 + 0.5*(k - 1)
  let error = abs((vdp - vdn)*1e3 - vd)
  if error > 0.05
    echo "error: input $&vd mV not reached in cycle $&k"
    let ok = 0
  end
  if k = 1 & bit = 1
    echo "error: the first level already reads high"
    let ok = 0
  end
  if previous > -1 & bit <> previous
    let flips = flips + 1
    let offset = (vd + last_vd)/2
  end
  let previous = bit
  let last_vd = vd
  let k = k + 1
end

echo "flips = $&flips"
if flips <> 1
  echo "error: the decision must flip exactly once inside the staircase"
  let ok = 0
end
if ok > 0
  let offset_r = floor(offset*10 + 0.5)/10
  echo "offset_mv = $&offset_r"
end
.endc
.end
