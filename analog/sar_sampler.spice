* ==========================================================================
* sar_sampler.spice    top-plate sampling switch with dummy and clamp
* ==========================================================================
.subckt sar_sampler VIN TOP TRK PARKD DVDD DVSS AVSS

* --------------------------------------------------------------------------
* gate logic
* --------------------------------------------------------------------------
* The gate opens only with TRK high and PARKD low, and the clamp closes only
* once the gate has opened, so the input is never shorted to AVSS.
XTKP    TRKB   TRK    DVDD   DVDD  sky130_fd_pr__pfet_01v8  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ input inverters, one gate load each
XTKN    TRKB   TRK    DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88
XPDP    PARKDB PARKD  DVDD   DVDD  sky130_fd_pr__pfet_01v8  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPDN    PARKDB PARKD  DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88

* gate request, NOR of TRKB, PARKD and CLAMP
XRQP1   RQ1    TRKB   DVDD   DVDD  sky130_fd_pr__pfet_01v8  w=2.00  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58    $ three in series, so 2.00
XRQP2   RQ2    PARKD  RQ1    DVDD  sky130_fd_pr__pfet_01v8  w=2.00  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XRQP3   REQ    CLAMP  RQ2    DVDD  sky130_fd_pr__pfet_01v8  w=2.00  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XRQN1   REQ    TRKB   DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88
XRQN2   REQ    PARKD  DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88
XRQN3   REQ    CLAMP  DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88

* gate drivers
XOBP    ONB    REQ    DVDD   DVDD  sky130_fd_pr__pfet_01v8  w=2.00  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58    $ about 60 fF of switch gate, edge near 1 ns
XOBN    ONB    REQ    DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XONP    ON     ONB    DVDD   DVDD  sky130_fd_pr__pfet_01v8  w=2.00  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58    $ about 45 fF of switch gate
XONN    ON     ONB    DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* clamp request, NOR of ON and PARKDB
XCQP1   CQ1    ON     DVDD   DVDD  sky130_fd_pr__pfet_01v8  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ drives one small clamp, not timed
XCQP2   CLAMP  PARKDB CQ1    DVDD  sky130_fd_pr__pfet_01v8  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XCQN1   CLAMP  ON     DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XCQN2   CLAMP  PARKDB DVSS   DVSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* --------------------------------------------------------------------------
* transmission gate
* --------------------------------------------------------------------------
* Two fingers each, TOP on the shared middle diffusion to halve its junction.
* At ss, -40 C both devices sit near threshold from 0.8 to 0.9 V, so the
* time constant there is 2.5 times that at the ends. Widening the gate
* shrinks that spread only in proportion, and every micron adds to Cp.
XSN1    TOP    ON     VIN    AVSS  sky130_fd_pr__nfet_01v8_lvt  w=3.00  l=0.35  ad=0.44  as=0.87  pd=3.29   ps=6.58    $ L 0.35 beats 0.15 and 0.50 near 0.8 V at ss
XSN2    TOP    ON     VIN    AVSS  sky130_fd_pr__nfet_01v8_lvt  w=3.00  l=0.35  ad=0.44  as=0.87  pd=3.29   ps=6.58
XSP1    TOP    ONB    VIN    DVDD  sky130_fd_pr__pfet_01v8_lvt  w=8.00  l=0.35  ad=1.16  as=2.32  pd=8.29   ps=16.58   $ 0.85 V and up, 12.9 ns worst at ss
XSP2    TOP    ONB    VIN    DVDD  sky130_fd_pr__pfet_01v8_lvt  w=8.00  l=0.35  ad=1.16  as=2.32  pd=8.29   ps=16.58

* --------------------------------------------------------------------------
* charge-injection dummies, half size, opposite phase
* --------------------------------------------------------------------------
XDN     TOP    ONB    TOP    AVSS  sky130_fd_pr__nfet_01v8_lvt  w=3.00  l=0.35  ad=0.87  as=0.87  pd=6.58   ps=6.58    $ half of 2 x 3.00
XDP     TOP    ON     TOP    DVDD  sky130_fd_pr__pfet_01v8_lvt  w=8.00  l=0.35  ad=2.32  as=2.32  pd=16.58  ps=16.58   $ half of 2 x 8.00

* --------------------------------------------------------------------------
* power-down clamp
* --------------------------------------------------------------------------
XCL     TOP    CLAMP  AVSS   AVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.50  ad=0.12  as=0.12  pd=1.42   ps=1.42    $ small: only holds TOP, its drain adds to Cp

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
