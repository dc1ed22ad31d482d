.subckt sar_comparator INP INN CKC PARK OUTP OUTN AVDD AVSS
XPREP   RAMPP  CKC    AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt  w=1      l=0.5   ad=0.290 as=0.290 pd=2.580 ps=2.580
XCAPP RAMPP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0
XINP    RAMPP  INP    SRCP   AVSS  sky130_fd_pr__nfet_01v8_lvt  w=10     l=1.5   ad=2.900 as=2.900 pd=20.580 ps=20.580
XRP1 SRCP DEGP1 AVSS sky130_fd_pr__res_high_po w=2.85 l=60
XRP2 DEGP1 DEGP2 AVSS sky130_fd_pr__res_high_po w=2.85 l=60
XRP3 DEGP2 DEGP3 AVSS sky130_fd_pr__res_high_po w=2.85 l=60
XRP4 DEGP3 TAILP AVSS sky130_fd_pr__res_high_po w=2.85 l=60
XTAILP  TAILP  CKC    AVSS   AVSS  sky130_fd_pr__nfet_01v8      w=2      l=0.5   ad=0.580 as=0.580 pd=4.580 ps=4.580
XPARKP  SRCP   PARKB  AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.5    l=0.5   ad=0.145 as=0.145 pd=1.580 ps=1.580
XTHPP   DETP   RAMPP  AVDD   AVDD  sky130_fd_pr__pfet_01v8      w=8      l=0.5   ad=2.320 as=2.320 pd=16.580 ps=16.580
XTHPN   DETP   RAMPP  AVSS   AVSS  sky130_fd_pr__nfet_01v8      w=1      l=2     ad=0.290 as=0.290 pd=2.580 ps=2.580
XI2PP   DETBP  DETP   AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.420 ps=1.420
XI2PN   DETBP  DETP   AVSS   AVSS  sky130_fd_pr__nfet_01v8      w=1      l=0.15  ad=0.290 as=0.290 pd=2.580 ps=2.580
XI3PP   CROSSP DETBP  AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt  w=1      l=0.15  ad=0.290 as=0.290 pd=2.580 ps=2.580
XI3PN   CROSSP DETBP  AVSS   AVSS  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  ad=0.145 as=0.145 pd=1.580 ps=1.580
CWDP DETP AVSS 2f
CWEP DETBP AVSS 1f
XPREN   RAMPN  CKC    AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt  w=1      l=0.5   ad=0.290 as=0.290 pd=2.580 ps=2.580
XCAPN RAMPN AVSS sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0
XINN    RAMPN  INN    SRCN   AVSS  sky130_fd_pr__nfet_01v8_lvt  w=10     l=1.5   ad=2.900 as=2.900 pd=20.580 ps=20.580
XRN1 SRCN DEGN1 AVSS sky130_fd_pr__res_high_po w=2.85 l=60
XRN2 DEGN1 DEGN2 AVSS sky130_fd_pr__res_high_po w=2.85 l=60
XRN3 DEGN2 DEGN3 AVSS sky130_fd_pr__res_high_po w=2.85 l=60
XRN4 DEGN3 TAILN AVSS sky130_fd_pr__res_high_po w=2.85 l=60
XTAILN  TAILN  CKC    AVSS   AVSS  sky130_fd_pr__nfet_01v8      w=2      l=0.5   ad=0.580 as=0.580 pd=4.580 ps=4.580
XPARKN  SRCN   PARKB  AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.5    l=0.5   ad=0.145 as=0.145 pd=1.580 ps=1.580
XTHNP   DETN   RAMPN  AVDD   AVDD  sky130_fd_pr__pfet_01v8      w=8      l=0.5   ad=2.320 as=2.320 pd=16.580 ps=16.580
XTHNN   DETN   RAMPN  AVSS   AVSS  sky130_fd_pr__nfet_01v8      w=1      l=2     ad=0.290 as=0.290 pd=2.580 ps=2.580
XI2NP   DETBN  DETN   AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.420 ps=1.420
XI2NN   DETBN  DETN   AVSS   AVSS  sky130_fd_pr__nfet_01v8      w=1      l=0.15  ad=0.290 as=0.290 pd=2.580 ps=2.580
XI3NP   CROSSN DETBN  AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt  w=1      l=0.15  ad=0.290 as=0.290 pd=2.580 ps=2.580
XI3NN   CROSSN DETBN  AVSS   AVSS  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  ad=0.145 as=0.145 pd=1.580 ps=1.580
CWDN DETN AVSS 2f
CWEN DETBN AVSS 1f
XPKP    PARKB  PARK   AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.5    l=0.5   ad=0.145 as=0.145 pd=1.580 ps=1.580
XPKN    PARKB  PARK   AVSS   AVSS  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.420 ps=1.420
XGPP1   GATEP  CROSSP AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt  w=1      l=0.15  ad=0.290 as=0.290 pd=2.580 ps=2.580
XGPP2   GATEP  GATEN  AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt  w=1      l=0.15  ad=0.290 as=0.290 pd=2.580 ps=2.580
XGPN1   GATEP  CROSSP STKP   AVSS  sky130_fd_pr__nfet_01v8      w=1      l=0.15  ad=0.290 as=0.290 pd=2.580 ps=2.580
XGPN2   STKP   GATEN  AVSS   AVSS  sky130_fd_pr__nfet_01v8      w=1      l=0.15  ad=0.290 as=0.290 pd=2.580 ps=2.580
XFPP    OUTP   GATEP  GATEN  AVDD  sky130_fd_pr__pfet_01v8_hvt  w=1      l=0.5   ad=0.290 as=0.290 pd=2.580 ps=2.580
XFPN    OUTP   GATEP  AVSS   AVSS  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  ad=0.145 as=0.145 pd=1.580 ps=1.580
XGNP1   GATEN  CROSSN AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt  w=1      l=0.15  ad=0.290 as=0.290 pd=2.580 ps=2.580
XGNP2   GATEN  GATEP  AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt  w=1      l=0.15  ad=0.290 as=0.290 pd=2.580 ps=2.580
XGNN1   GATEN  CROSSN STKN   AVSS  sky130_fd_pr__nfet_01v8      w=1      l=0.15  ad=0.290 as=0.290 pd=2.580 ps=2.580
XGNN2   STKN   GATEP  AVSS   AVSS  sky130_fd_pr__nfet_01v8      w=1      l=0.15  ad=0.290 as=0.290 pd=2.580 ps=2.580
XFNP    OUTN   GATEN  GATEP  AVDD  sky130_fd_pr__pfet_01v8_hvt  w=1      l=0.5   ad=0.290 as=0.290 pd=2.580 ps=2.580
XFNN    OUTN   GATEN  AVSS   AVSS  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  ad=0.145 as=0.145 pd=1.580 ps=1.580
CWRAMPP RAMPP AVSS 3f
CWRAMPN RAMPN AVSS 3f
CWSRCP SRCP AVSS 2f
CWSRCN SRCN AVSS 2f
CWTAILP TAILP AVSS 2f
CWTAILN TAILN AVSS 2f
CWCROSSP CROSSP AVSS 2f
CWCROSSN CROSSN AVSS 2f
CWGATEP GATEP AVSS 2f
CWGATEN GATEN AVSS 2f
CWOUTP OUTP AVSS 3f
CWOUTN OUTN AVSS 3f
CWKB PARKB AVSS 2f
.ends sar_comparator
