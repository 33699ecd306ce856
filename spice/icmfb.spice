* ============================================================================
* icmfb.spice   input common-mode correction of the offset units
* ============================================================================

.subckt icmfb VDD VSS XP XM VCM IB COR

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
Xbias1    IB       IB       VSS      VSS  sky130_fd_pr__nfet_01v8      W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58                  $ 1.25 uA a device, L for ratio accuracy
Xbias2    IB       IB       VSS      VSS  sky130_fd_pr__nfet_01v8      W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Sense pairs
* ----------------------------------------------------------------------------
* Split tails with a poly resistor between the sources set the gain, low
* enough to keep the loop clear of the PMOS gate line pole.

* XP against VCM
XtailP1   src_p1   IB       VSS      VSS  sky130_fd_pr__nfet_01v8      W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58                  $ 1.25 uA, as a bias device
XtailP2   src_p2   IB       VSS      VSS  sky130_fd_pr__nfet_01v8      W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
XinP1     sense    XP       src_p1   VSS  sky130_fd_pr__nfet_01v8_lvt  W=8    L=1    ad=2.32  as=2.32  pd=16.58 ps=16.58                 $ lvt, tails keep 0.3 V at 1.62 V
XinP2     VDD      VCM      src_p2   VSS  sky130_fd_pr__nfet_01v8_lvt  W=8    L=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XdegP     src_p1   src_p2   VSS      sky130_fd_pr__res_high_po_0p35 l=130                                                                  $ 120 kohm sets the loop gain

* XM against VCM
XtailM1   src_m1   IB       VSS      VSS  sky130_fd_pr__nfet_01v8      W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
XtailM2   src_m2   IB       VSS      VSS  sky130_fd_pr__nfet_01v8      W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
XinM1     sense    XM       src_m1   VSS  sky130_fd_pr__nfet_01v8_lvt  W=8    L=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XinM2     VDD      VCM      src_m2   VSS  sky130_fd_pr__nfet_01v8_lvt  W=8    L=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XdegM     src_m1   src_m2   VSS      sky130_fd_pr__res_high_po_0p35 l=130

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* COR sinks a fixed 4.5 IB and gets back 1.5 times the sense current, so
* a rising common mode lowers the net current taken from COR.

* Sense mirror
Xsense1   sense    sense    VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58                  $ lvt, leaves the pairs their drain room
Xsense2   sense    sense    VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
Xvar1     COR      sense    VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
Xvar2     COR      sense    VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
Xvar3     COR      sense    VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* Fixed sink
Xfix1     COR      IB       VSS      VSS  sky130_fd_pr__nfet_01v8      W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58                  $ weak inversion, saturated at 0.25 V
Xfix2     COR      IB       VSS      VSS  sky130_fd_pr__nfet_01v8      W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
Xfix3     COR      IB       VSS      VSS  sky130_fd_pr__nfet_01v8      W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
Xfix4     COR      IB       VSS      VSS  sky130_fd_pr__nfet_01v8      W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
Xfix5     COR      IB       VSS      VSS  sky130_fd_pr__nfet_01v8      W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
Xfix6     COR      IB       VSS      VSS  sky130_fd_pr__nfet_01v8      W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
Xfix7     COR      IB       VSS      VSS  sky130_fd_pr__nfet_01v8      W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
Xfix8     COR      IB       VSS      VSS  sky130_fd_pr__nfet_01v8      W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
Xfix9     COR      IB       VSS      VSS  sky130_fd_pr__nfet_01v8      W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Ccor      COR      VSS      50f      $ wire, est.
Csense    sense    VSS      20f      $ wire, est.
Cib       IB       VSS      20f      $ wire, est.

.ends icmfb
