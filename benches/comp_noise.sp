* sar_comparator testbench: input-referred noise, a .noise estimate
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
* clock, 6 MHz, held high for the operating point
* --------------------------------------------------------------------------
VCLK    CLK_S   0       DC 0 PULSE(0 {dvdd} 10n 1n 1n 82.3n 166.7n)
RCLK    CLK_S   CLK     50
XCKBUF  CLK VSS VSS DVDD DVDD CKC        sky130_fd_sc_hd__buf_2

VPARK   PARK_S  0       0
RPARK   PARK_S  PARK    50

* --------------------------------------------------------------------------
* inputs onto the top-plate load
* --------------------------------------------------------------------------
VINP    INP_S   0       DC {vcm} AC 1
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

* --------------------------------------------------------------------------
* ramp holders and current sense
* --------------------------------------------------------------------------
* Each ramp node is held at the detector threshold by a source behind a
* switch resistor. The resistor is open (1 Tohm) for the transient and
* closed (1 ohm, noiseless) for the operating point, so the sources draw
* the converters' discharge currents and the sense sources carry their
* noise. The two controlled sources give the differential current as a
* voltage (1 V/A).
VHOLDP  HOLDP   0       DC 0
VSENSEP HOLDP   SENSEP  DC 0
RHOLDP  SENSEP  XDUT.RAMPP  1e12 noisy=0
VHOLDN  HOLDN   0       DC 0
VSENSEN HOLDN   SENSEN  DC 0
RHOLDN  SENSEN  XDUT.RAMPN  1e12 noisy=0
HDIFFP  DIFF    MID     VSENSEP  1
HDIFFN  MID     0       VSENSEN  -1

.csparam supply = {vdd}
.csparam digital = {dvdd}

.control
set num_threads=1
let half = supply/2
let ok = 1

* --------------------------------------------------------------------------
* decision point from a clocked transient
* --------------------------------------------------------------------------
* The second decision at zero input gives the ramp level where the arbiter
* sees the crossing, the time from the clock edge to it (the integration
* window) and the ramp slope there. Every node is saved, because a save
* list leaves .noise with no data.
option reltol=1e-4 chgtol=1e-15
tran 50p 300n 0 1n
let t_clock = -1
let t_cross = -1
meas tran t_clock WHEN v(ckc)=$&half RISE=1 TD=170n
meas tran t_cross WHEN v(xdut.crossp)=$&half RISE=1 TD=170n
if t_clock < 0 | t_cross < 0
  echo "error: no decision in the transient"
  let ok = 0
  let t_cross = 1
  let t_clock = 0
end
let threshold = -1
let v_before = -1
meas tran threshold FIND v(xdut.rampp) AT=$&t_cross
let t_before = t_cross - 1n
meas tran v_before FIND v(xdut.rampp) AT=$&t_before
let slope = (v_before - threshold)/1n
let window = t_cross - t_clock
if threshold < 0 | v_before < 0 | slope <= 0
  echo "error: the ramp was not measured"
  let ok = 0
  let threshold = half
  let slope = 1
end
let window_ns = window*1e9
echo "window_ns = $&window_ns"
echo "threshold_v = $&threshold"

* carried as variables, since each analysis opens a plot of its own
set window_s = "$&window"
set threshold_v = "$&threshold"
set slope_vs = "$&slope"

* --------------------------------------------------------------------------
* operating point and .noise at the decision point
* --------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the converters are frozen at
* the threshold with the clock high. The input-referred density is then
* weighted by the window of an integrator that runs for the measured time
* (sinc squared), and the precharge kT/C of both capacitors is added.
alter vclk dc = $&digital
alter vholdp dc = $threshold_v
alter vholdn dc = $threshold_v
alter rholdp = 1
alter rholdn = 1
option sparse
op
let celsius = @ravdd[temp]
let current = abs(i(vsensep))
let capacitance = current/$slope_vs
let iconv_ua = current*1e6
let cramp_ff = capacitance*1e15
echo "temp_c = $&celsius"
echo "iconv_ua = $&iconv_ua"
echo "cramp_ff = $&cramp_ff"
set celsius_c = "$&celsius"
set capacitance_f = "$&capacitance"

noise v(diff) vinp dec 20 1k 10g 1
setplot noise1
let f = frequency
let density = inoise_spectrum
let gain = onoise_spectrum/inoise_spectrum
let x = pi*f*$window_s
let weight = (sin(x)/x)^2
let last = length(f) - 1
let upper = last - 1
let df = f[1,$&last] - f[0,$&upper]
let area = df*(density[0,$&upper]^2*weight[0,$&upper] + density[1,$&last]^2*weight[1,$&last])/2
let integrated = mean(area)*length(area)
let gm = gain[0]
let ktc = 2*boltz*($celsius_c + 273.15)*$capacitance_f/(gm*$window_s)^2
let total = sqrt(integrated + ktc)*1e3
let window_part = sqrt(integrated)*1e3
let ktc_part = sqrt(ktc)*1e3
let gm_us = gm*1e6
echo "gm_us = $&gm_us"
echo "noise_window_mv = $&window_part"
echo "noise_ktc_mv = $&ktc_part"

* The resistor share is summed by the post script from every resistor
* inside the comparator, because an extracted netlist renames them.
echo "window_s = $window_s" > comp_noise_window.txt
set filetype=ascii
write comp_noise_parts.raw

if ok > 0
  echo "noise_mv = $&total"
end
.endc
.end
