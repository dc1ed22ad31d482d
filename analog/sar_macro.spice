* ==========================================================================
* sar_macro.spice    oleander_sar macro, analog path and controller
* ==========================================================================
.subckt sar_macro AVDD AVSS DVDD DVSS VINP VINN VREFP VREFN VCM CLK START PD
+ D7 D6 D5 D4 D3 D2 D1 D0 EOC

* pin buffers
XBCLK   CLK   DVSS DVSS DVDD DVDD CLKB    sky130_fd_sc_hd__buf_2
XBSTART START DVSS DVSS DVDD DVDD STARTB  sky130_fd_sc_hd__buf_2
XBPD    PD    DVSS DVSS DVDD DVDD PDB     sky130_fd_sc_hd__buf_2

* controller
XCTRL CLKB STARTB PDB COMPP COMPN TRK PARK CKC
+ EN6 EN5 EN4 EN3 EN2 EN1 EN0 DIR6 DIR5 DIR4 DIR3 DIR2 DIR1 DIR0
+ D7 D6 D5 D4 D3 D2 D1 D0 EOC DVDD DVSS sar_ctrl_dig

* analog path
XANA AVDD AVSS DVDD DVSS VINP VINN VREFP VREFN VCM TRK PARK CKC
+ EN6 EN5 EN4 EN3 EN2 EN1 EN0 DIR6 DIR5 DIR4 DIR3 DIR2 DIR1 DIR0
+ COMPP COMPN sar_analog

* wire estimates
CWCLK   CLKB   DVSS 5f
CWSTART STARTB DVSS 5f
CWPD    PDB    DVSS 5f
.ends sar_macro
