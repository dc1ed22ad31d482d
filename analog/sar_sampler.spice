* ==========================================================================
* sar_sampler.spice    top-plate sampling switch with dummy and clamp
* ==========================================================================
.subckt sar_sampler VIN TOP TRK PARKD DVDD DVSS AVSS

* --------------------------------------------------------------------------
* gate logic
* --------------------------------------------------------------------------
* The gate opens only with TRK high and PARKD low, and the clamp closes only
* once the gate has opened, so the input is never shorted to AVSS.
XTKP    TRKB   TRK    DVDD   DVDD  sky130_fd_pr__pfet_01v8  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XTKN    TRKB   TRK    DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88
XPDP    PARKDB PARKD  DVDD   DVDD  sky130_fd_pr__pfet_01v8  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPDN    PARKDB PARKD  DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88

* gate request, NOR of TRKB, PARKD and CLAMP
XRQP1   RQ1    TRKB   DVDD   DVDD  sky130_fd_pr__pfet_01v8  w=2.00  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XRQP2   RQ2    PARKD  RQ1    DVDD  sky130_fd_pr__pfet_01v8  w=2.00  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XRQP3   REQ    CLAMP  RQ2    DVDD  sky130_fd_pr__pfet_01v8  w=2.00  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XRQN1   REQ    TRKB   DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88
XRQN2   REQ    PARKD  DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88
XRQN3   REQ    CLAMP  DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88

* gate drivers
XOBP    ONB    REQ    DVDD   DVDD  sky130_fd_pr__pfet_01v8  w=2.00  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XOBN    ONB    REQ    DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XONP    ON     ONB    DVDD   DVDD  sky130_fd_pr__pfet_01v8  w=2.00  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XONN    ON     ONB    DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* clamp request, NOR of ON and PARKDB
XCQP1   CQ1    ON     DVDD   DVDD  sky130_fd_pr__pfet_01v8  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XCQP2   CLAMP  PARKDB CQ1    DVDD  sky130_fd_pr__pfet_01v8  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XCQN1   CLAMP  ON     DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XCQN2   CLAMP  PARKDB DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* --------------------------------------------------------------------------
* transmission gate
* --------------------------------------------------------------------------
* Two fingers each, TOP on the shared middle diffusion to halve its junction.
XSN1    TOP    ON     VIN    AVSS  sky130_fd_pr__nfet_01v8_lvt  w=2.00  l=0.50  ad=0.29  as=0.58  pd=2.29   ps=4.58    $ lvt, long: passes 0.9 V at ss, -40 C
XSN2    TOP    ON     VIN    AVSS  sky130_fd_pr__nfet_01v8_lvt  w=2.00  l=0.50  ad=0.29  as=0.58  pd=2.29   ps=4.58
XSP1    TOP    ONB    VIN    DVDD  sky130_fd_pr__pfet_01v8_lvt  w=8.00  l=0.35  ad=1.16  as=2.32  pd=8.29   ps=16.58   $ carries mid-scale, sets tau there
XSP2    TOP    ONB    VIN    DVDD  sky130_fd_pr__pfet_01v8_lvt  w=8.00  l=0.35  ad=1.16  as=2.32  pd=8.29   ps=16.58

* --------------------------------------------------------------------------
* charge-injection dummies, half size, opposite phase
* --------------------------------------------------------------------------
XDN     TOP    ONB    TOP    AVSS  sky130_fd_pr__nfet_01v8_lvt  w=2.00  l=0.50  ad=0.58  as=0.58  pd=4.58   ps=4.58
XDP     TOP    ON     TOP    DVDD  sky130_fd_pr__pfet_01v8_lvt  w=8.00  l=0.35  ad=2.32  as=2.32  pd=16.58  ps=16.58

* --------------------------------------------------------------------------
* power-down clamp
* --------------------------------------------------------------------------
XCL     TOP    CLAMP  AVSS   AVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.50  ad=0.12  as=0.12  pd=1.42   ps=1.42    $ small: only holds TOP, its drain is Cp

* --------------------------------------------------------------------------
* wire estimates
* --------------------------------------------------------------------------
CWTB    TRKB    DVSS  1f
CWPB    PARKDB  DVSS  1f
CWRQ    REQ     DVSS  1f
CWON    ON      DVSS  3f
CWOB    ONB     DVSS  3f
CWCL    CLAMP   DVSS  1f
CWVI    VIN     AVSS  3f
.ends sar_sampler
