* ============================================================================
* gm.spice   source-degenerated transconductor with clamped outputs
* ============================================================================
.subckt gm VDD VSS INP INM OUTP OUTM IB

* ----------------------------------------------------------------------------
* Bias and sinks
* ----------------------------------------------------------------------------
* One sink unit carries IB/2 (1.25 uA). The diode is two units, each output
* has one fixed unit and each half tail three, so I0 = 5 uA and each output
* stays within 0.25 I0 and 1.75 I0 whatever the input.
*
* XMC lifts the diode only a little above VSS, so the units see about the same
* drain voltage as the tail units under the pair. With a plain diode the tail
* units were near triode at slow_cold and I0 came out 3% low.
XMB1  BOT   IB    VSS   VSS   sky130_fd_pr__nfet_01v8      W=3    L=8    ad=0.87  as=0.87  pd=6.58   ps=6.58   $ sink unit, long L for ro
XMB2  BOT   IB    VSS   VSS   sky130_fd_pr__nfet_01v8      W=3    L=8    ad=0.87  as=0.87  pd=6.58   ps=6.58   $ sink unit
XMC   IB    IB    BOT   VSS   sky130_fd_pr__nfet_01v8_lvt  W=6    L=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58  $ sets BOT near 0.2 V
XMFP  FP    IB    VSS   VSS   sky130_fd_pr__nfet_01v8      W=3    L=8    ad=0.87  as=0.87  pd=6.58   ps=6.58   $ fixed floor, one unit
XCP   OUTP  IB    FP    VSS   sky130_fd_pr__nfet_01v8_lvt  W=3    L=0.5  ad=0.87  as=0.87  pd=6.58   ps=6.58   $ half of XMC, holds FP at BOT
XMFM  FM    IB    VSS   VSS   sky130_fd_pr__nfet_01v8      W=3    L=8    ad=0.87  as=0.87  pd=6.58   ps=6.58   $ fixed floor, one unit
XCM   OUTM  IB    FM    VSS   sky130_fd_pr__nfet_01v8_lvt  W=3    L=0.5  ad=0.87  as=0.87  pd=6.58   ps=6.58   $ half of XMC, holds FM at BOT
XMP1  SP    IB    VSS   VSS   sky130_fd_pr__nfet_01v8      W=3    L=8    ad=0.87  as=0.87  pd=6.58   ps=6.58   $ half tail, unit 1 of 3
XMP2  SP    IB    VSS   VSS   sky130_fd_pr__nfet_01v8      W=3    L=8    ad=0.87  as=0.87  pd=6.58   ps=6.58   $ half tail, unit 2 of 3
XMP3  SP    IB    VSS   VSS   sky130_fd_pr__nfet_01v8      W=3    L=8    ad=0.87  as=0.87  pd=6.58   ps=6.58   $ half tail, unit 3 of 3
XMM1  SM    IB    VSS   VSS   sky130_fd_pr__nfet_01v8      W=3    L=8    ad=0.87  as=0.87  pd=6.58   ps=6.58   $ half tail, unit 1 of 3
XMM2  SM    IB    VSS   VSS   sky130_fd_pr__nfet_01v8      W=3    L=8    ad=0.87  as=0.87  pd=6.58   ps=6.58   $ half tail, unit 2 of 3
XMM3  SM    IB    VSS   VSS   sky130_fd_pr__nfet_01v8      W=3    L=8    ad=0.87  as=0.87  pd=6.58   ps=6.58   $ half tail, unit 3 of 3

* ----------------------------------------------------------------------------
* Degenerated pair
* ----------------------------------------------------------------------------
* The pair is lvt so that its sources stay above 0.2 V at VCM = 0.81 V.
XM1   OUTP  INP   SP    VSS   sky130_fd_pr__nfet_01v8_lvt  W=20   L=0.5  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ weak inversion, 2/gm below the resistor
XM2   OUTM  INM   SM    VSS   sky130_fd_pr__nfet_01v8_lvt  W=20   L=0.5  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ as XM1
XR1   SP    SM    VSS   sky130_fd_pr__res_high_po_0p35   l=20.4                                                $ about 20 kOhm, Gm near 42 uS
CSP   SP    VSS   5f                                                                                           $ wire, est.
CSM   SM    VSS   5f                                                                                           $ wire, est.

.ends gm
