* ==========================================================================
* sar_sampler.spice    top-plate sampling switch, pfet body switched
* ==========================================================================
.subckt sar_sampler VIN TOP TRK PARKD DVDD DVSS AVSS

* --------------------------------------------------------------------------
* gate logic
* --------------------------------------------------------------------------
* The logic pfets that are off in power-down are high-Vt, as in the
* drivers, to keep the power-down leak low. The others stay standard-Vt,
* among them XOBP and XORP, which time the sampling edge.
* The gate opens only with TRK high and PARKD low, and the clamp closes only
* once the gate has opened, so the input is never shorted to AVSS.
XTKP    TRKB   TRK    DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ input inverters, one gate load each
XTKN    TRKB   TRK    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88
XPDP    PARKDB PARKD  DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPDN    PARKDB PARKD  DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88

* gate request, NOR of TRKB, PARKD and CLAMP
XRQP1   RQ1    TRKB   DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=2.00  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58    $ three in series, so 2.00
XRQP2   RQ2    PARKD  RQ1    DVDD  sky130_fd_pr__pfet_01v8_hvt  w=2.00  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XRQP3   REQ    CLAMP  RQ2    DVDD  sky130_fd_pr__pfet_01v8_hvt  w=2.00  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XRQN1   REQ    TRKB   DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88
XRQN2   REQ    PARKD  DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88
XRQN3   REQ    CLAMP  DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88

* gate drivers
* The pfet turns off where ONB passes VIN less its threshold, so a slow ONB
* edge moves the sampling instant with the input. The rising edge is made
* fast for that reason.
XOBP    OBM    REQ    DVDD   DVDD  sky130_fd_pr__pfet_01v8      w=24.00 l=0.15  ad=6.96  as=6.96  pd=48.58 ps=48.58    $ twice, for the doubled pfet gate; with XOBK as fast as one of 12.00
XOBK1   ONB    KG     OBM    ONB   sky130_fd_pr__pfet_01v8_hvt  w=40.00 l=0.35  ad=5.80  as=11.60 pd=40.29 ps=81.16    $ twice, with the pfet gate; own n-well on ONB, so the lift forward-biases no drain
XOBK2   ONB    KG     OBM    ONB   sky130_fd_pr__pfet_01v8_hvt  w=40.00 l=0.35  ad=5.80  as=11.60 pd=40.29 ps=81.16
XOBG    OBH    REQ    DVDD   DVDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42     $ floor in hold only, minimum
XOBH    OBH    OBH    ONB    DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.50  ad=0.12  as=0.12  pd=1.42  ps=1.42     $ floor for a long hold, an nfet so that the lift biases no junction forward
XOBC    ONB    DVDD   OBC    DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42     $ cascode, ONB is lifted above DVDD; small drain on ONB
XOBN    OBC    REQ    OBS    DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=1.00  ad=0.12  as=0.12  pd=1.42  ps=1.42     $ turn-on, not timed; stacked and long to leak little from ONB
XOBS    OBS    REQ    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=1.00  ad=0.12  as=0.12  pd=1.42  ps=1.42
XOBM    DVSS   ONB    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=5.00  l=1.20  ad=1.45  as=1.45  pd=10.58 ps=10.58    $ gate capacitor, twice with the pfet gate, holds the lift below 0.4 V at ss, -40 C

* ON is taken from a copy of ONB, so that no logic gate sits on the lifted
* node.
XORP    ONR    REQ    DVDD   DVDD  sky130_fd_pr__pfet_01v8      w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ close to the ONB edge
XORN    ONR    REQ    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XONP    ON     ONR    DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=4.00  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58     $ nfet gate, delay and tie logic, twice for the doubled nfet
XONN    ON     ONR    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=2.00  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* --------------------------------------------------------------------------
* gate lift in hold
* --------------------------------------------------------------------------
* About 20 ns after the switch opens, XOBK turns off and ONB floats. The
* XOBK channel charge lifts ONB by 0.21 V above DVDD at ff, 125 C and by
* about 0.36 V at ss, -40 C, which cuts the pfet leak from an input near
* 1.4 V into the held plate. The lift stays below the 0.4 V bottom of the
* input range, so the switch pfet's oxide sees no more than DVDD. The XOBM
* gate capacitor carries DVDD plus the lift across its oxide in every hold.
* ONB reaches gates only of the switch pfet and the XOBM capacitor. The
* float ends with the hold or at power-down.
*
* A lift must last through a hold at a 500 kHz clock, about 15 us. Every
* junction on ONB is therefore an n+ drain or sits in the XOBK well, which
* follows ONB, and the pull-down is long and stacked. No p+ junction in a
* DVDD well is forward-biased by the lift.
*
* Should the clock stop in hold, ONB settles near DVDD at 125 C and at the
* XOBH floor, 0.4 V below DVDD, at -40 C (operating point).

* float delay, REQ low for a few ns
XKDP    REQB1  REQ    DVDD   DVDD  sky130_fd_pr__pfet_01v8      w=0.42  l=2.00  ad=0.12  as=0.12  pd=1.42  ps=1.42     $ long, sets the float delay
XKDN    REQB1  REQ    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XKIP    REQD   REQB1  DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ minimum
XKIN    REQD   REQB1  DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* float request, NOR of REQ, REQD and PARKD
XKQP1   KQ1    REQ    DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.50  l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58     $ three in series
XKQP2   KQ2    REQD   KQ1    DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.50  l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
XKQP3   BST    PARKD  KQ2    DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.50  l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
XKQN1   BST    REQ    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XKQN2   BST    REQD   DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XKQN3   BST    PARKD  DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* float ONB
XKBP    BSTB   BST    DVDD   DVDD  sky130_fd_pr__pfet_01v8      w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ minimum
XKBN    BSTB   BST    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XKGP    KG     BSTB   DVDD   DVDD  sky130_fd_pr__pfet_01v8      w=0.42  l=1.00  ad=0.12  as=0.12  pd=1.42  ps=1.42     $ slow, sets the lift with XOBK and XOBM
XKGN    KG     BSTB   DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=2.00  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* clamp request, NOR of ON and PARKDB
XCQP1   CQ1    ON     DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ drives one small clamp, not timed
XCQP2   CLAMP  PARKDB CQ1    DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XCQN1   CLAMP  ON     DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XCQN2   CLAMP  PARKDB DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* --------------------------------------------------------------------------
* body control
* --------------------------------------------------------------------------
* The pfet n-well (BP) is tied to VIN only 15 to 21 ns after the gate opens,
* once TOP has followed VIN, so a full-scale change between samples cannot
* forward-bias the TOP junction into BP. The tie opens after the gate has
* closed, and BP then returns to DVDD, never while the tie is on.

* tie delay, a starved inverter into a MOS capacitor
XDLP    SLOW   ON     DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ recharges within a few ns of the gate closing
XDLN    SLOW   ON     DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=8.00  ad=0.12  as=0.12  pd=1.42  ps=1.42    $ long, sets the tie delay
XDLC    DVSS   SLOW   DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=4.00  l=3.00  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ about 100 fF of gate
XDIP    LATE   SLOW   DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ minimum
XDIN    LATE   SLOW   DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* rail request, NOR of LATE and TIE
XRLP1   RL1    LATE   DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.50  l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58    $ two in series
XRLP2   RAIL   TIE    RL1    DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.50  l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
XRLN1   RAIL   LATE   DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XRLN2   RAIL   TIE    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XRBP    RAILB  RAIL   DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ minimum
XRBN    RAILB  RAIL   DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* tie request, NAND of ON, LATE and RAILB
XTQP1   TIEB   ON     DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26    $ minimum NAND3
XTQP2   TIEB   LATE   DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XTQP3   TIEB   RAILB  DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XTQN1   TIEB   ON     TQ1    DVSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XTQN2   TQ1    LATE   TQ2    DVSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XTQN3   TQ2    RAILB  DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XTIP    TIE    TIEB   DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.00  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ minimum
XTIN    TIE    TIEB   DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* BP tie to VIN and BP rail
* The tie pfet sits in BP and is standard-Vt because it rests at Vsg = 0
* from BP at DVDD to the input while holding and in power-down.
XPTN    BP     TIE    VIN    AVSS  sky130_fd_pr__nfet_01v8_lvt  w=1.00  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ BP near VIN below 0.9 V at ss
XPTP    BP     TIEB   VIN    BP    sky130_fd_pr__pfet_01v8      w=2.00  l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58    $ 3 pA from BP in power-down at ff, 125 C
XPRP    BP     RAILB  DVDD   DVDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26    $ minimum

* --------------------------------------------------------------------------
* transmission gate
* --------------------------------------------------------------------------
* Two fingers each, TOP on the shared middle diffusion to halve its junction.
* The pfet sits in its own n-well, BP, whose bias removes the body effect
* near mid-scale while tracking. There are no charge-injection dummies. A
* dummy is on while holding, so its channel adds to Cp, and the gain error
* that adds matches the injection it removes. Both devices inject more
* charge the higher the input, so the switch area is held small: a pfet of
* 2 x 24 um at L = 0.5 um on the 50 fF array read codes 2 LSB out at both
* ends. L = 0.40 and 0.45 um, tried against the hold leak, added as much
* gain as they took off leak, so the leak is met by the gate lift instead.
* Both widths keep their ratio to the 100 fF array.
XSN1    TOP    ON     VIN    AVSS  sky130_fd_pr__nfet_01v8_lvt  w=6.00  l=0.35  ad=0.87  as=1.74  pd=6.29   ps=12.58   $ width follows the array; L 0.35 beats 0.15 and 0.50 near 0.8 V at ss
XSN2    TOP    ON     VIN    AVSS  sky130_fd_pr__nfet_01v8_lvt  w=6.00  l=0.35  ad=0.87  as=1.74  pd=6.29   ps=12.58
XSP1    TOP    ONB    VIN    BP    sky130_fd_pr__pfet_01v8_lvt  w=24.00 l=0.35  ad=3.48  as=6.96  pd=24.29  ps=48.58   $ width follows the array, 0.76 mV held distortion at ss
XSP2    TOP    ONB    VIN    BP    sky130_fd_pr__pfet_01v8_lvt  w=24.00 l=0.35  ad=3.48  as=6.96  pd=24.29  ps=48.58

* n-well of the switch pfet to substrate
* The kit's well diode stalls the whole-circuit transient once BP follows a
* high input (wake took over 30 minutes at tt), so the 16 x 5 um well is an
* estimated capacitance. Its leakage at 125 C is far below the tie's.
CWBPW   BP      AVSS  20f    $ about 160 um2 of n-well and its sidewall, for the doubled pfet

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
CWOK    ONB     DVSS  20f    $ n-well of XOBK, about 120 um2 and its sidewall
CWOR    ONR     DVSS  1f
CWOH    OBH     DVSS  1f
CWKD    REQB1   DVSS  1f
CWBS    BST     DVSS  1f
CWKG    KG      DVSS  2f
CWCL    CLAMP   DVSS  1f
CWVI    VIN     AVSS  3f
CWSL    SLOW    DVSS  1f
CWRL    RAIL    DVSS  1f
CWRB    RAILB   DVSS  2f
CWTI    TIE     DVSS  1f
CWTQ    TIEB    DVSS  2f
CWBP    BP      AVSS  3f
.ends sar_sampler
