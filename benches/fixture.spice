* ==========================================================================
* fixture.spice    pin fixture of the whole-circuit testbenches
* ==========================================================================

* solver
* KLU runs the whole circuit more than twice as fast as the default sparse
* solver. Device bypass is left off, because it moved two dc8 codes at tt
* and the DVDD leakage in PD and saved no time. A bench with .noise must
* not include this file, because KLU breaks .noise.
.option klu

* supplies through 1 ohm
VAVDD  avdd_src  0  {vdd}
VDVDD  dvdd_src  0  {dvdd}
VAVSS  avss_src  0  0
VDVSS  dvss_src  0  0
RAVDD  avdd_src  AVDD  1
RDVDD  dvdd_src  DVDD  1
RAVSS  avss_src  AVSS  1
RDVSS  dvss_src  DVSS  1

* references through 100 ohm, no decoupling
VREFP  vrefp_src  0  {vrefp}
VREFN  vrefn_src  0  {vrefn}
VVCM   vcm_src    0  {vcm}
RREFP  vrefp_src  VREFP  100
RREFN  vrefn_src  VREFN  100
RVCM   vcm_src    VCM    100

* inputs through 100 ohm, digital pins through 50 ohm
RINP    vinp_src   VINP   100
RINN    vinn_src   VINN   100
RCLK    clk_src    CLK    50
RSTART  start_src  START  50
RPD     pd_src     PD     50

* clock, 6 MHz
* A bench at another clock sets both values again after including this
* file. The last .param of a name is the one that holds.
.param clock_period = 166.67n
.param clock_high   = 82.33n
VCLK    clk_src    0  PULSE(0 {dvdd} 50n 1n 1n {clock_high} {clock_period})

* macro
XDUT AVDD AVSS DVDD DVSS VINP VINN VREFP VREFN VCM CLK START PD
+ D7 D6 D5 D4 D3 D2 D1 D0 EOC sar_macro

* output loads
XLD7  D7  DVSS DVSS DVDD DVDD LD7  sky130_fd_sc_hd__buf_1
XLD6  D6  DVSS DVSS DVDD DVDD LD6  sky130_fd_sc_hd__buf_1
XLD5  D5  DVSS DVSS DVDD DVDD LD5  sky130_fd_sc_hd__buf_1
XLD4  D4  DVSS DVSS DVDD DVDD LD4  sky130_fd_sc_hd__buf_1
XLD3  D3  DVSS DVSS DVDD DVDD LD3  sky130_fd_sc_hd__buf_1
XLD2  D2  DVSS DVSS DVDD DVDD LD2  sky130_fd_sc_hd__buf_1
XLD1  D1  DVSS DVSS DVDD DVDD LD1  sky130_fd_sc_hd__buf_1
XLD0  D0  DVSS DVSS DVDD DVDD LD0  sky130_fd_sc_hd__buf_1
XLEOC EOC DVSS DVSS DVDD DVDD LEOC sky130_fd_sc_hd__buf_1
