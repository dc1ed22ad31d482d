* ==========================================================================
* sar_analog.spice    analog path of the SAR macro
* ==========================================================================
.subckt sar_analog AVDD AVSS DVDD DVSS VINP VINN VREFP VREFN VCM TRK PARK CKC
+ EN6 EN5 EN4 EN3 EN2 EN1 EN0 DIR6 DIR5 DIR4 DIR3 DIR2 DIR1 DIR0 COMPP COMPN

* samplers and park delay
XSP   VINP TOPP TRK PARKD DVDD DVSS AVSS  sar_sampler
XSN   VINN TOPN TRK PARKD DVDD DVSS AVSS  sar_sampler
XPARK PARK PARKD DVDD DVSS                sar_park

* capacitor arrays
XDACP TOPP BP6 BP5 BP4 BP3 BP2 BP1 BP0 AVSS  sar_cdac
XDACN TOPN BN6 BN5 BN4 BN3 BN2 BN1 BN0 AVSS  sar_cdac

* P-side drivers
* Switch size follows the square root of the bank weight.
XDP6 BP6 EN6 DIR6 PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=16
XDP5 BP5 EN5 DIR5 PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=12
XDP4 BP4 EN4 DIR4 PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=8
XDP3 BP3 EN3 DIR3 PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=6
XDP2 BP2 EN2 DIR2 PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=4
XDP1 BP1 EN1 DIR1 PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=2
XDP0 BP0 EN0 DIR0 PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=2

* N-side drivers
* DIR is inverted for the N side, so TOPN moves up while TOPP moves down.
* Crossing the reference pins instead would make the nfet pass VREFP.
XIDIR6 DIR6 DVSS DVSS DVDD DVDD DIRN6  sky130_fd_sc_hd__inv_1
XIDIR5 DIR5 DVSS DVSS DVDD DVDD DIRN5  sky130_fd_sc_hd__inv_1
XIDIR4 DIR4 DVSS DVSS DVDD DVDD DIRN4  sky130_fd_sc_hd__inv_1
XIDIR3 DIR3 DVSS DVSS DVDD DVDD DIRN3  sky130_fd_sc_hd__inv_1
XIDIR2 DIR2 DVSS DVSS DVDD DVDD DIRN2  sky130_fd_sc_hd__inv_1
XIDIR1 DIR1 DVSS DVSS DVDD DVDD DIRN1  sky130_fd_sc_hd__inv_1
XIDIR0 DIR0 DVSS DVSS DVDD DVDD DIRN0  sky130_fd_sc_hd__inv_1
XDN6 BN6 EN6 DIRN6 PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=16
XDN5 BN5 EN5 DIRN5 PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=12
XDN4 BN4 EN4 DIRN4 PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=8
XDN3 BN3 EN3 DIRN3 PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=6
XDN2 BN2 EN2 DIRN2 PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=4
XDN1 BN1 EN1 DIRN1 PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=2
XDN0 BN0 EN0 DIRN0 PARK VREFP VCM VREFN DVDD DVSS  sar_driver  size=2

* comparator and its output buffers
XCMP  TOPP TOPN CKC PARK OUTP OUTN AVDD AVSS    sar_comparator
XBOP  OUTP DVSS DVSS DVDD DVDD COMPP  sky130_fd_sc_hd__buf_1
XBON  OUTN DVSS DVSS DVDD DVDD COMPN  sky130_fd_sc_hd__buf_1

* wire estimates
CWTOPP  TOPP  AVSS  29f    $ 20 fF on the 50 fF array, by the array's 1.43 times width
CWTOPN  TOPN  AVSS  29f
CWPARK  PARK  DVSS  30f
CWPARKD PARKD DVSS  10f
CWTRK   TRK   DVSS  10f
CWCKC   CKC   DVSS  10f
CWEN6   EN6   DVSS  5f
CWEN5   EN5   DVSS  5f
CWEN4   EN4   DVSS  5f
CWEN3   EN3   DVSS  5f
CWEN2   EN2   DVSS  5f
CWEN1   EN1   DVSS  5f
CWEN0   EN0   DVSS  5f
CWDIR6  DIR6  DVSS  5f
CWDIR5  DIR5  DVSS  5f
CWDIR4  DIR4  DVSS  5f
CWDIR3  DIR3  DVSS  5f
CWDIR2  DIR2  DVSS  5f
CWDIR1  DIR1  DVSS  5f
CWDIR0  DIR0  DVSS  5f
CWDIRN6 DIRN6 DVSS  3f
CWDIRN5 DIRN5 DVSS  3f
CWDIRN4 DIRN4 DVSS  3f
CWDIRN3 DIRN3 DVSS  3f
CWDIRN2 DIRN2 DVSS  3f
CWDIRN1 DIRN1 DVSS  3f
CWDIRN0 DIRN0 DVSS  3f
CWOUTP  OUTP  AVSS  3f
CWOUTN  OUTN  AVSS  3f
CWCMPP  COMPP DVSS  5f
CWCMPN  COMPN DVSS  5f
.ends sar_analog
