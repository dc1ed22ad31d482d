* ==========================================================================
* sar_ctrl_cosim.spice    co-simulated controller with kit output buffers
* ==========================================================================
.subckt sar_ctrl_dig CLK START PD COMPP COMPN TRK PARK CKC EN6 EN5 EN4 EN3 EN2 EN1 EN0
+ DIR6 DIR5 DIR4 DIR3 DIR2 DIR1 DIR0 D7 D6 D5 D4 D3 D2 D1 D0 EOC DVDD DVSS

* input pins
CCLK   CLK   DVSS  2f    $ pin load estimate, one flop or gate input
CSTART START DVSS  2f    $ pin load estimate
CPD    PD    DVSS  2f    $ pin load estimate
CCOMPP COMPP DVSS  2f    $ pin load estimate
CCOMPN COMPN DVSS  2f    $ pin load estimate

* input bridges
AIN [%vd(CLK DVSS) %vd(START DVSS) %vd(PD DVSS) %vd(COMPP DVSS) %vd(COMPN DVSS)]
+   [clk_d start_d pd_d compp_d compn_d] input_bridge
.model input_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p

* controller, one vector each way
ACTRL [clk_d start_d pd_d compp_d compn_d]
+     [trk_d park_d ckc_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d
+      dir6_d dir5_d dir4_d dir3_d dir2_d dir1_d dir0_d
+      d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d eoc_d] controller

* Signoff writes the project root in place of $ROOT, and a hand run must
* do the same. The path stays in the model line because ngspice lowers the
* case of a string parameter, and .if breaks the kit's model parameters.
.model controller d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=300p

* output bridges
AOUT [trk_d park_d ckc_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d
+     dir6_d dir5_d dir4_d dir3_d dir2_d dir1_d dir0_d
+     d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d eoc_d]
+    [trk_a park_a ckc_a en6_a en5_a en4_a en3_a en2_a en1_a en0_a
+     dir6_a dir5_a dir4_a dir3_a dir2_a dir1_a dir0_a
+     d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a eoc_a] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} input_load=1f t_rise=100p t_fall=100p

* output buffers
XTRK  trk_a  DVSS DVSS DVDD DVDD TRK  sky130_fd_sc_hd__buf_2
XPARK park_a DVSS DVSS DVDD DVDD PARK sky130_fd_sc_hd__buf_2
XCKC  ckc_a  DVSS DVSS DVDD DVDD CKC  sky130_fd_sc_hd__buf_2
XEN6  en6_a  DVSS DVSS DVDD DVDD EN6  sky130_fd_sc_hd__buf_2
XEN5  en5_a  DVSS DVSS DVDD DVDD EN5  sky130_fd_sc_hd__buf_2
XEN4  en4_a  DVSS DVSS DVDD DVDD EN4  sky130_fd_sc_hd__buf_2
XEN3  en3_a  DVSS DVSS DVDD DVDD EN3  sky130_fd_sc_hd__buf_2
XEN2  en2_a  DVSS DVSS DVDD DVDD EN2  sky130_fd_sc_hd__buf_2
XEN1  en1_a  DVSS DVSS DVDD DVDD EN1  sky130_fd_sc_hd__buf_2
XEN0  en0_a  DVSS DVSS DVDD DVDD EN0  sky130_fd_sc_hd__buf_2
XDIR6 dir6_a DVSS DVSS DVDD DVDD DIR6 sky130_fd_sc_hd__buf_2
XDIR5 dir5_a DVSS DVSS DVDD DVDD DIR5 sky130_fd_sc_hd__buf_2
XDIR4 dir4_a DVSS DVSS DVDD DVDD DIR4 sky130_fd_sc_hd__buf_2
XDIR3 dir3_a DVSS DVSS DVDD DVDD DIR3 sky130_fd_sc_hd__buf_2
XDIR2 dir2_a DVSS DVSS DVDD DVDD DIR2 sky130_fd_sc_hd__buf_2
XDIR1 dir1_a DVSS DVSS DVDD DVDD DIR1 sky130_fd_sc_hd__buf_2
XDIR0 dir0_a DVSS DVSS DVDD DVDD DIR0 sky130_fd_sc_hd__buf_2
XD7   d7_a   DVSS DVSS DVDD DVDD D7   sky130_fd_sc_hd__buf_2
XD6   d6_a   DVSS DVSS DVDD DVDD D6   sky130_fd_sc_hd__buf_2
XD5   d5_a   DVSS DVSS DVDD DVDD D5   sky130_fd_sc_hd__buf_2
XD4   d4_a   DVSS DVSS DVDD DVDD D4   sky130_fd_sc_hd__buf_2
XD3   d3_a   DVSS DVSS DVDD DVDD D3   sky130_fd_sc_hd__buf_2
XD2   d2_a   DVSS DVSS DVDD DVDD D2   sky130_fd_sc_hd__buf_2
XD1   d1_a   DVSS DVSS DVDD DVDD D1   sky130_fd_sc_hd__buf_2
XD0   d0_a   DVSS DVSS DVDD DVDD D0   sky130_fd_sc_hd__buf_2
XEOC  eoc_a  DVSS DVSS DVDD DVDD EOC  sky130_fd_sc_hd__buf_2

.ends sar_ctrl_dig
