* sample_dist testbench: held-sample distortion of the samplers near Nyquist
* ==========================================================================

.include ../analog/sar_analog.spice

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
* input, 0.98 V differential at 218.75 kHz (7/16 of the sample rate)
* --------------------------------------------------------------------------
VINP    vinp_src   0  SIN({vcm} 0.49 218.75k)
VINN    vinn_src   0  SIN({vcm} -0.49 218.75k)
RINP    vinp_src   VINP   100
RINN    vinn_src   VINN   100

* --------------------------------------------------------------------------
* digital inputs: 583 ns of tracking every 2 us, banks at VCM
* --------------------------------------------------------------------------
VTRK    trk_src    0  PULSE(0 {dvdd} 10n 1n 1n 582n 2u)
RTRK    trk_src    TRK    50
VLOW    low_src    0  0
RPARK   low_src    PARK   50
RCKC    low_src    CKC    50
REN6    low_src    EN6    50
REN5    low_src    EN5    50
REN4    low_src    EN4    50
REN3    low_src    EN3    50
REN2    low_src    EN2    50
REN1    low_src    EN1    50
REN0    low_src    EN0    50
RDIR6   low_src    DIR6   50
RDIR5   low_src    DIR5   50
RDIR4   low_src    DIR4   50
RDIR3   low_src    DIR3   50
RDIR2   low_src    DIR2   50
RDIR1   low_src    DIR1   50
RDIR0   low_src    DIR0   50

* --------------------------------------------------------------------------
* analog path, comparator idle, outputs into buffers
* --------------------------------------------------------------------------
XANA    AVDD AVSS DVDD DVSS VINP VINN VREFP VREFN VCM TRK PARK CKC
+       EN6 EN5 EN4 EN3 EN2 EN1 EN0 DIR6 DIR5 DIR4 DIR3 DIR2 DIR1 DIR0 COMPP COMPN
+       sar_analog
XLDP    COMPP DVSS DVSS DVDD DVDD LOADP  sky130_fd_sc_hd__buf_1
XLDN    COMPN DVSS DVSS DVDD DVDD LOADN  sky130_fd_sc_hd__buf_1

.control
set num_threads=1
option klu
option reltol=2e-4
set wr_singlescale
set wr_vecnames
save trk xana.topp xana.topn
* A 5 ns step with the default reltol reads 10 % low at tt, so both are
* tightened here. A 2 ns step moved dist_mv by 0.001 mV at ss and took
* half the time of a 1 ns step.
tran 0.5n 30.7u 0 2n
wrdata sample_dist.txt trk xana.topp xana.topn
.endc
.end
