* ============================================================================
* ico.spice   current-starved five-stage ring oscillator
* ============================================================================
.subckt ico VDD VSS CTRL IB OUT

* ----------------------------------------------------------------------------
* Control input and ring sink
* ----------------------------------------------------------------------------
XMD   CTRL  CTRL  VSS   VSS   sky130_fd_pr__nfet_01v8     W=4    L=4    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ CTRL near 0.75 V, under the mirror output limit
XMS   RAIL  CTRL  VSS   VSS   sky130_fd_pr__nfet_01v8     W=4    L=4    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ copy of XMD, long L for ro
CRAIL RAIL  VSS   5f                                                                                          $ wire, est.

* ----------------------------------------------------------------------------
* Ring, hung from VDD and starved at RAIL
* ----------------------------------------------------------------------------
* The ring draws exactly the sink current, so its swing VDD - RAIL (about
* 1.2 V) is set by the inverters and not by VDD. XN5 is wider than the other
* pull-downs on purpose. A ring of five equal stages released with every node
* at mid-rail sat near its balance point for more than two periods at
* slow_cold, and the skewed stage pushes it off at once.
XP1   N2    N1    VDD   VDD   sky130_fd_pr__pfet_01v8     W=2    L=1    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ twice the NMOS width for a centred trip point
XN1   N2    N1    RAIL  VSS   sky130_fd_pr__nfet_01v8     W=1    L=1    ad=0.29  as=0.29  pd=2.58   ps=2.58   $ L=1 keeps short-circuit current low
XP2   N3    N2    VDD   VDD   sky130_fd_pr__pfet_01v8     W=2    L=1    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ as XP1
XN2   N3    N2    RAIL  VSS   sky130_fd_pr__nfet_01v8     W=1    L=1    ad=0.29  as=0.29  pd=2.58   ps=2.58   $ as XN1
XP3   N4    N3    VDD   VDD   sky130_fd_pr__pfet_01v8     W=2    L=1    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ as XP1
XN3   N4    N3    RAIL  VSS   sky130_fd_pr__nfet_01v8     W=1    L=1    ad=0.29  as=0.29  pd=2.58   ps=2.58   $ as XN1
XP4   N5    N4    VDD   VDD   sky130_fd_pr__pfet_01v8     W=2    L=1    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ as XP1
XN4   N5    N4    RAIL  VSS   sky130_fd_pr__nfet_01v8     W=1    L=1    ad=0.29  as=0.29  pd=2.58   ps=2.58   $ as XN1
XP5   N1    N5    VDD   VDD   sky130_fd_pr__pfet_01v8     W=2    L=1    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ as XP1
XN5   N1    N5    RAIL  VSS   sky130_fd_pr__nfet_01v8     W=3    L=1    ad=0.87  as=0.87  pd=6.58   ps=6.58   $ skewed trip point for start-up

* ----------------------------------------------------------------------------
* Stage loads
* ----------------------------------------------------------------------------
* Each node carries one MOS capacitor to RAIL and one to VSS. Alone, each
* moves f0 with VDD and process in its own direction, and the 2:1 area split
* keeps f0 within about 7% over corners and supply. MIM loads were not used
* because they follow the capacitor corner (+/-11%).
XCA1  RAIL  N1    RAIL  VSS   sky130_fd_pr__nfet_01v8     W=8    L=9.55 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ sets f0 with XCB1
XCB1  VSS   N1    VSS   VSS   sky130_fd_pr__nfet_01v8     W=5    L=7.7  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ half the area of XCA1, for VDD
XCA2  RAIL  N2    RAIL  VSS   sky130_fd_pr__nfet_01v8     W=8    L=9.55 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ as XCA1
XCB2  VSS   N2    VSS   VSS   sky130_fd_pr__nfet_01v8     W=5    L=7.7  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ as XCB1
XCA3  RAIL  N3    RAIL  VSS   sky130_fd_pr__nfet_01v8     W=8    L=9.55 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ as XCA1
XCB3  VSS   N3    VSS   VSS   sky130_fd_pr__nfet_01v8     W=5    L=7.7  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ as XCB1
XCA4  RAIL  N4    RAIL  VSS   sky130_fd_pr__nfet_01v8     W=8    L=9.55 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ as XCA1
XCB4  VSS   N4    VSS   VSS   sky130_fd_pr__nfet_01v8     W=5    L=7.7  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ as XCB1
XCA5  RAIL  N5    RAIL  VSS   sky130_fd_pr__nfet_01v8     W=8    L=9.55 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ as XCA1
XCB5  VSS   N5    VSS   VSS   sky130_fd_pr__nfet_01v8     W=5    L=7.7  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ as XCB1

* ----------------------------------------------------------------------------
* Level shifter to full swing
* ----------------------------------------------------------------------------
* XML sets the rising edge of OUT. At 1.25 uA it rose over up to 25 ns, and
* the converter's sampler could follow it mid-cycle; 10 uA costs about 5 uA
* a ring, drawn while N1 is low.
XMB   IB    IB    VSS   VSS   sky130_fd_pr__nfet_01v8     W=2    L=4    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 2.5 uA bias diode
XML   SHIFT IB    VSS   VSS   sky130_fd_pr__nfet_01v8     W=8    L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 10 uA pull-down, four XMB, for a fast rising OUT
XPL   SHIFT N1    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ lvt, several times XML at the ring's low level
XPO   OUT   SHIFT VDD   VDD   sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ drives one inv_1 input and its wire
XNO   OUT   SHIFT VSS   VSS   sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ as XPO
CSH   SHIFT VSS   2f                                                                                          $ wire, est.
COUT  OUT   VSS   10f                                                                                         $ wire to the converter, est.

.ends ico
