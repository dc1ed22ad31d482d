* ==========================================================================
* sar_driver.spice    bottom-plate driver, VREFP VCM VREFN and park
* ==========================================================================
.subckt sar_driver BOT EN DIR PARK VREFP VCM VREFN DVDD DVSS size=1

* --------------------------------------------------------------------------
* input inverters
* --------------------------------------------------------------------------
* Every logic pfet is high-Vt, as in the kit's standard cells. The logic
* stays powered in power-down, and a standard-Vt pfet at L = 0.15 um leaks
* about 0.1 uA at ff, 125 C, which made 3 uA a driver.
XENP    ENB    EN     DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26    $ minimum, one gate load each
XENN    ENB    EN     DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XDIP    DIRB   DIR    DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XDIN    DIRB   DIR    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XPKP    PARKB  PARK   DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XPKN    PARKB  PARK   DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* --------------------------------------------------------------------------
* decode
* --------------------------------------------------------------------------
* VREFP: EN, DIRB and PARKB
XSPP1   SELPB  EN     DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26    $ minimum NAND3, not timed
XSPP2   SELPB  DIRB   DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XSPP3   SELPB  PARKB  DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XSPN1   SELPB  EN     SP1    DVSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XSPN2   SP1    DIRB   SP2    DVSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XSPN3   SP2    PARKB  DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26

* VREFN: EN, DIR and PARKB
XSNP1   SELNB  EN     DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XSNP2   SELNB  DIR    DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XSNP3   SELNB  PARKB  DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XSNN1   SELNB  EN     SN1    DVSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XSNN2   SN1    DIR    SN2    DVSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XSNN3   SN2    PARKB  DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26

* VCM: ENB and PARKB
XSCP1   SELCB  ENB    DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26    $ minimum NAND2
XSCP2   SELCB  PARKB  DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XSCN1   SELCB  ENB    SC1    DVSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88
XSCN2   SC1    PARKB  DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88

* --------------------------------------------------------------------------
* break-before-make
* --------------------------------------------------------------------------
* Each switch is requested by a NOR of its own deselect and the on state of
* the other two, taken after their last gate stage, so a switch turns on
* only after the others have turned off.
XRPP1   RP1    SELPB  DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.50  l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58    $ three in series, so 1.50
XRPP2   RP2    ONN    RP1    DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.50  l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
XRPP3   REQP   ONC    RP2    DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.50  l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
XRPN1   REQP   SELPB  DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XRPN2   REQP   ONN    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XRPN3   REQP   ONC    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

XRNP1   RN1    SELNB  DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.50  l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
XRNP2   RN2    ONP    RN1    DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.50  l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
XRNP3   REQN   ONC    RN2    DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.50  l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
XRNN1   REQN   SELNB  DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XRNN2   REQN   ONP    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XRNN3   REQN   ONC    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

XRCP1   RC1    SELCB  DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.50  l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
XRCP2   RC2    ONP    RC1    DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.50  l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
XRCP3   REQC   ONN    RC2    DVDD  sky130_fd_pr__pfet_01v8_hvt  w=1.50  l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
XRCN1   REQC   SELCB  DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XRCN2   REQC   ONP    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XRCN3   REQC   ONN    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* --------------------------------------------------------------------------
* gate drivers, scaled with the switches
* --------------------------------------------------------------------------
XGPBP   ONPB   REQP   DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w={0.50*size}  l=0.15  ad={0.145*size}  as={0.145*size}  pd={1.00*size+0.58}  ps={1.00*size+0.58}    $ per size: one XWP gate
XGPBN   ONPB   REQP   DVSS   DVSS  sky130_fd_pr__nfet_01v8      w={0.42*size}  l=0.15  ad={0.122*size}  as={0.122*size}  pd={0.84*size+0.58}  ps={0.84*size+0.58}
XGPP    ONP    ONPB   DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26    $ feedback only, minimum
XGPN    ONP    ONPB   DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

XGNBP   ONNB   REQN   DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26    $ drives the scaled stage, minimum
XGNBN   ONNB   REQN   DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XGNP    ONN    ONNB   DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w={0.84*size}  l=0.15  ad={0.244*size}  as={0.244*size}  pd={1.68*size+0.58}  ps={1.68*size+0.58}    $ per size: one XWN gate
XGNN    ONN    ONNB   DVSS   DVSS  sky130_fd_pr__nfet_01v8      w={0.42*size}  l=0.15  ad={0.122*size}  as={0.122*size}  pd={0.84*size+0.58}  ps={0.84*size+0.58}

XGCBP   ONCB   REQC   DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w={0.84*size}  l=0.15  ad={0.244*size}  as={0.244*size}  pd={1.68*size+0.58}  ps={1.68*size+0.58}    $ per size: XWCP, 2.8 um2 a size
XGCBN   ONCB   REQC   DVSS   DVSS  sky130_fd_pr__nfet_01v8      w={0.42*size}  l=0.15  ad={0.122*size}  as={0.122*size}  pd={0.84*size+0.58}  ps={0.84*size+0.58}
XGCP    ONC    ONCB   DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w={0.84*size}  l=0.15  ad={0.244*size}  as={0.244*size}  pd={1.68*size+0.58}  ps={1.68*size+0.58}    $ per size: XWCN
XGCN    ONC    ONCB   DVSS   DVSS  sky130_fd_pr__nfet_01v8      w={0.42*size}  l=0.15  ad={0.122*size}  as={0.122*size}  pd={0.84*size+0.58}  ps={0.84*size+0.58}

XGKP    PDG    PARKB  DVDD   DVDD  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26    $ one small gate
XGKN    PDG    PARKB  DVSS   DVSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* --------------------------------------------------------------------------
* switches
* --------------------------------------------------------------------------
* The size parameter is 16 12 8 6 4 2 2 for banks 64 to 1. Every VCM switch
* sits in series with the sampler while tracking, and widths near the square
* root of the bank weight give the least time constant for the total width.
XWP     BOT    ONPB   VREFP  DVDD  sky130_fd_pr__pfet_01v8      w={0.50*size}  l=0.15  ad={0.145*size}  as={0.145*size}  pd={1.00*size+0.58}  ps={1.00*size+0.58}    $ 1.4 V through a pfet, 0.03 LSB at 83 ns, ss
XWN     BOT    ONN    VREFN  DVSS  sky130_fd_pr__nfet_01v8      w={0.42*size}  l=0.15  ad={0.122*size}  as={0.122*size}  pd={0.84*size+0.58}  ps={0.84*size+0.58}    $ 0.4 V through an nfet, 1.2 V of drive at ss
XWCN    BOT    ONC    VCM    DVSS  sky130_fd_pr__nfet_01v8_lvt  w={3.00*size}  l=0.35  ad={0.870*size}  as={0.870*size}  pd={6.00*size+0.58}  ps={6.00*size+0.58}    $ half a sampler nfet finger per size
XWCP    BOT    ONCB   VCM    DVDD  sky130_fd_pr__pfet_01v8_lvt  w={8.00*size}  l=0.35  ad={2.320*size}  as={2.320*size}  pd={16.0*size+0.58}  ps={16.0*size+0.58}    $ carries VCM at 0.9 V, as the sampler pfet

* --------------------------------------------------------------------------
* power-down pull-down
* --------------------------------------------------------------------------
* The width follows the bank's capacitance per size from size 8 up. Bank 64
* falls from VREFP to 50 mV in 380 to 410 ns at the sign-off corners and
* 770 ns at ss, 125 C, against a park delay near 2 us. The small banks, done
* early, add little to the current that the samplers carry while the plates
* track.
XPD     BOT    PDG    DVSS   DVSS  sky130_fd_pr__nfet_01v8      w={max(0.42,0.0525*size)}  l=4.00  ad={0.29*max(0.42,0.0525*size)}  as={0.29*max(0.42,0.0525*size)}  pd={2*max(0.42,0.0525*size)+0.58}  ps={2*max(0.42,0.0525*size)+0.58}    $ long: slow enough to track

* --------------------------------------------------------------------------
* wire estimates
* --------------------------------------------------------------------------
CWEB    ENB     DVSS  1f
CWDB    DIRB    DVSS  1f
CWKB    PARKB   DVSS  2f
CWSP    SELPB   DVSS  1f
CWSN    SELNB   DVSS  1f
CWSC    SELCB   DVSS  1f
CWRP    REQP    DVSS  1f
CWRN    REQN    DVSS  1f
CWRC    REQC    DVSS  1f
CWPB    ONPB    DVSS  2f
CWOP    ONP     DVSS  2f
CWNB    ONNB    DVSS  1f
CWON    ONN     DVSS  2f
CWCB    ONCB    DVSS  2f
CWOC    ONC     DVSS  2f
CWPG    PDG     DVSS  1f
.ends sar_driver
