* ==========================================================================
* sar_comparator.spice    time-domain comparator, two ramps and arbiter
* ==========================================================================
.subckt sar_comparator INP INN CKC PARK OUTP OUTN AVDD AVSS

* --------------------------------------------------------------------------
* park inverter
* --------------------------------------------------------------------------
XPKP    PARKB  PARK   AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=0.50  l=0.50  ad=0.145 as=0.145 pd=1.58   ps=1.58    $ rests low in PD, hvt and long
XPKN    PARKB  PARK   AVSS   AVSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42    $ minimum

* --------------------------------------------------------------------------
* converter P
* --------------------------------------------------------------------------
* precharge and ramp capacitor
XPREP   RAMPP  CKC    AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=1.00  l=0.50  ad=0.290 as=0.290 pd=2.58   ps=2.58    $ restores the ramp in about 11 ns, hvt against leakage
XCAPP   RAMPP  AVSS                sky130_fd_pr__cap_mim_m3_1  w=6.00  l=6.00    $ about 75 fF, 130 fF with the detector gate

* input device and degeneration
* The input nfet is lvt so that a 0.9 V common mode keeps overdrive at
* ss, -40 C, 1.62 V. The four res_high_po segments (about 28 kohm in all)
* set about 10 uA at tt with 0.29 V across them, and are split for
* interdigitation.
XINP    RAMPP  INP    SRCP   AVSS  sky130_fd_pr__nfet_01v8_lvt w=10.00 l=1.50  ad=2.900 as=2.900 pd=20.58  ps=20.58    $ 15 um2 for the 2 mV share of the offset budget
XRP1    SRCP   DEGP1  AVSS         sky130_fd_pr__res_high_po   w=2.85  l=60    $ wide for matching
XRP2    DEGP1  DEGP2  AVSS         sky130_fd_pr__res_high_po   w=2.85  l=60
XRP3    DEGP2  DEGP3  AVSS         sky130_fd_pr__res_high_po   w=2.85  l=60
XRP4    DEGP3  TAILP  AVSS         sky130_fd_pr__res_high_po   w=2.85  l=60
XTAILP  TAILP  CKC    AVSS   AVSS  sky130_fd_pr__nfet_01v8     w=2.00  l=0.50  ad=0.580 as=0.580 pd=4.58   ps=4.58    $ about 1 kohm, standard Vt as it holds AVDD in PD

* The source node is parked at AVDD in PD, so the lvt input device sees
* no drain-source voltage. Parking it at AVSS leaked more (4.6 against
* 3.6 nA at ff, 125 C).
XPARKP  SRCP   PARKB  AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=0.50  l=0.50  ad=0.145 as=0.145 pd=1.58   ps=1.58    $ holds a leaking node only

* threshold detector
* The weak long nfet puts the trip point near 0.8 V at tt (0.64 V at ss,
* -40 C, 1.05 V at ff), low enough for a 1 V ramp swing and high enough
* to keep the input device saturated at the crossing.
XTHPP   DETP   RAMPP  AVDD   AVDD  sky130_fd_pr__pfet_01v8     w=8.00  l=0.50  ad=2.320 as=2.320 pd=16.58  ps=16.58    $ strong pull-up for a fast rising edge
XTHPN   DETP   RAMPP  AVSS   AVSS  sky130_fd_pr__nfet_01v8     w=1.00  l=2.00  ad=0.290 as=0.290 pd=2.58   ps=2.58    $ weak pull-down sets the trip point
XI2PP   DETBP  DETP   AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42    $ skewed for the falling edge
XI2PN   DETBP  DETP   AVSS   AVSS  sky130_fd_pr__nfet_01v8     w=1.00  l=0.15  ad=0.290 as=0.290 pd=2.58   ps=2.58
XI3PP   CROSSP DETBP  AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=1.00  l=0.15  ad=0.290 as=0.290 pd=2.58   ps=2.58    $ skewed for the rising edge, hvt as it rests low
XI3PN   CROSSP DETBP  AVSS   AVSS  sky130_fd_pr__nfet_01v8     w=0.50  l=0.15  ad=0.145 as=0.145 pd=1.58   ps=1.58

* --------------------------------------------------------------------------
* converter N
* --------------------------------------------------------------------------
* precharge and ramp capacitor
XPREN   RAMPN  CKC    AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=1.00  l=0.50  ad=0.290 as=0.290 pd=2.58   ps=2.58    $ restores the ramp in about 11 ns, hvt against leakage
XCAPN   RAMPN  AVSS                sky130_fd_pr__cap_mim_m3_1  w=6.00  l=6.00    $ about 75 fF, 130 fF with the detector gate

* input device and degeneration
XINN    RAMPN  INN    SRCN   AVSS  sky130_fd_pr__nfet_01v8_lvt w=10.00 l=1.50  ad=2.900 as=2.900 pd=20.58  ps=20.58    $ 15 um2 for the 2 mV share of the offset budget
XRN1    SRCN   DEGN1  AVSS         sky130_fd_pr__res_high_po   w=2.85  l=60    $ wide for matching
XRN2    DEGN1  DEGN2  AVSS         sky130_fd_pr__res_high_po   w=2.85  l=60
XRN3    DEGN2  DEGN3  AVSS         sky130_fd_pr__res_high_po   w=2.85  l=60
XRN4    DEGN3  TAILN  AVSS         sky130_fd_pr__res_high_po   w=2.85  l=60
XTAILN  TAILN  CKC    AVSS   AVSS  sky130_fd_pr__nfet_01v8     w=2.00  l=0.50  ad=0.580 as=0.580 pd=4.58   ps=4.58    $ about 1 kohm, standard Vt as it holds AVDD in PD

XPARKN  SRCN   PARKB  AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=0.50  l=0.50  ad=0.145 as=0.145 pd=1.58   ps=1.58    $ holds a leaking node only

* threshold detector
XTHNP   DETN   RAMPN  AVDD   AVDD  sky130_fd_pr__pfet_01v8     w=8.00  l=0.50  ad=2.320 as=2.320 pd=16.58  ps=16.58    $ strong pull-up for a fast rising edge
XTHNN   DETN   RAMPN  AVSS   AVSS  sky130_fd_pr__nfet_01v8     w=1.00  l=2.00  ad=0.290 as=0.290 pd=2.58   ps=2.58    $ weak pull-down sets the trip point
XI2NP   DETBN  DETN   AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42    $ skewed for the falling edge
XI2NN   DETBN  DETN   AVSS   AVSS  sky130_fd_pr__nfet_01v8     w=1.00  l=0.15  ad=0.290 as=0.290 pd=2.58   ps=2.58
XI3NP   CROSSN DETBN  AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=1.00  l=0.15  ad=0.290 as=0.290 pd=2.58   ps=2.58    $ skewed for the rising edge, hvt as it rests low
XI3NN   CROSSN DETBN  AVSS   AVSS  sky130_fd_pr__nfet_01v8     w=0.50  l=0.15  ad=0.145 as=0.145 pd=1.58   ps=1.58

* --------------------------------------------------------------------------
* NAND arbiter
* --------------------------------------------------------------------------
XGPP1   GATEP  CROSSP AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=1.00  l=0.15  ad=0.290 as=0.290 pd=2.58   ps=2.58    $ symmetric pair, equal pull-up and stacked pull-down
XGPP2   GATEP  GATEN  AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=1.00  l=0.15  ad=0.290 as=0.290 pd=2.58   ps=2.58
XGPN1   GATEP  CROSSP STKP   AVSS  sky130_fd_pr__nfet_01v8     w=1.00  l=0.15  ad=0.290 as=0.290 pd=2.58   ps=2.58
XGPN2   STKP   GATEN  AVSS   AVSS  sky130_fd_pr__nfet_01v8     w=1.00  l=0.15  ad=0.290 as=0.290 pd=2.58   ps=2.58
XGNP1   GATEN  CROSSN AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=1.00  l=0.15  ad=0.290 as=0.290 pd=2.58   ps=2.58
XGNP2   GATEN  GATEP  AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=1.00  l=0.15  ad=0.290 as=0.290 pd=2.58   ps=2.58
XGNN1   GATEN  CROSSN STKN   AVSS  sky130_fd_pr__nfet_01v8     w=1.00  l=0.15  ad=0.290 as=0.290 pd=2.58   ps=2.58
XGNN2   STKN   GATEP  AVSS   AVSS  sky130_fd_pr__nfet_01v8     w=1.00  l=0.15  ad=0.290 as=0.290 pd=2.58   ps=2.58

* --------------------------------------------------------------------------
* metastability filter
* --------------------------------------------------------------------------
* Each pfet takes its source from the other arbiter node, so an output
* rises only once the arbiter has split by a threshold. Both rest low.
XFPP    OUTP   GATEP  GATEN  AVDD  sky130_fd_pr__pfet_01v8_hvt w=1.00  l=0.50  ad=0.290 as=0.290 pd=2.58   ps=2.58    $ hvt and long, as the output rests low
XFPN    OUTP   GATEP  AVSS   AVSS  sky130_fd_pr__nfet_01v8     w=0.50  l=0.15  ad=0.145 as=0.145 pd=1.58   ps=1.58    $ resets the output when CKC falls
XFNP    OUTN   GATEN  GATEP  AVDD  sky130_fd_pr__pfet_01v8_hvt w=1.00  l=0.50  ad=0.290 as=0.290 pd=2.58   ps=2.58
XFNN    OUTN   GATEN  AVSS   AVSS  sky130_fd_pr__nfet_01v8     w=0.50  l=0.15  ad=0.145 as=0.145 pd=1.58   ps=1.58

.ends sar_comparator
