* ============================================================================
* ota.spice   fully differential two-stage Miller OTA with CMFB
* ============================================================================
.subckt ota VDD VSS INP INM OUTP OUTM VCM IB

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
XMB0   IB    IB    VSS   VSS   sky130_fd_pr__nfet_01v8     W=2     L=1    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 2.5 uA reference diode
XMT1   tail  IB    VSS   VSS   sky130_fd_pr__nfet_01v8     W=8     L=1    ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 10 uA input tail
XMT2   ctail IB    VSS   VSS   sky130_fd_pr__nfet_01v8     W=8     L=1    ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 10 uA CMFB tail

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
XM1    n1p   INP   tail  VSS   sky130_fd_pr__nfet_01v8_lvt W=48    L=2.5  ad=13.92 as=13.92 pd=96.58  ps=96.58  $ lvt at VCM, 120 um2 for 0.7 mV pair sigma
XM2    n1m   INM   tail  VSS   sky130_fd_pr__nfet_01v8_lvt W=48    L=2.5  ad=13.92 as=13.92 pd=96.58  ps=96.58  $ lvt at VCM, 120 um2 for 0.7 mV pair sigma

* The diode and cross-coupled loads (8:7) hold the first-stage CM at a low
* impedance, while the differential load is about 1/8 of the diode.
* The loads are long because their Vth mismatch, referred to the input by
* their gm, sets most of the offset; at a fixed current gm times sigma
* falls as 1/L once they leave weak inversion.
XM3    n1p   n1p   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=20    L=4    ad=5.8   as=5.8   pd=40.58  ps=40.58  $ diode, L=4 for offset, Vsg 0.61 V
XM4    n1m   n1m   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=20    L=4    ad=5.8   as=5.8   pd=40.58  ps=40.58  $ diode, L=4 for offset, Vsg 0.61 V
XM5    n1p   n1m   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=17.5  L=4    ad=5.075 as=5.075 pd=35.58  ps=35.58  $ 7/8 of the diode
XM6    n1m   n1p   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=17.5  L=4    ad=5.075 as=5.075 pd=35.58  ps=35.58  $ 7/8 of the diode

* The bleed keeps the output stage alive when the inputs start near VSS
* (reset ties them to the outputs), so that no state with both stages off
* can hold.
XM7    n1p   IB    VSS   VSS   sky130_fd_pr__nfet_01v8     W=0.5   L=4    ad=0.145 as=0.145 pd=1.58   ps=1.58   $ 0.16 uA start-up bleed
XM8    n1m   IB    VSS   VSS   sky130_fd_pr__nfet_01v8     W=0.5   L=4    ad=0.145 as=0.145 pd=1.58   ps=1.58   $ 0.16 uA start-up bleed

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* XM9 and XM10 are 1 um long against the loads' 4 um, which keeps their
* gate at n1p small for the second pole. Their current still follows the
* loads' Vsg within 2% over the corners.
XM9    OUTP  n1p   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=115   L=1    ad=33.35 as=33.35 pd=230.58 ps=230.58 $ 85 uA at the loads' Vsg, gm for the margin
XM10   OUTM  n1m   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=115   L=1    ad=33.35 as=33.35 pd=230.58 ps=230.58 $ 85 uA at the loads' Vsg, gm for the margin
XM11   OUTP  cmn   VSS   VSS   sky130_fd_pr__nfet_01v8     W=60    L=1    ad=17.4  as=17.4  pd=120.58 ps=120.58 $ 85 uA, set by the CMFB
XM12   OUTM  cmn   VSS   VSS   sky130_fd_pr__nfet_01v8     W=60    L=1    ad=17.4  as=17.4  pd=120.58 ps=120.58 $ 85 uA, set by the CMFB

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------
* Bottom plates (c0) on the low-impedance outputs.
XCCP   OUTP  nzp   sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5      $ 4 pF, crossing below the output pole at 30 pF load
XCCM   OUTM  nzm   sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5      $ 4 pF, crossing below the output pole at 30 pF load
XRZP   nzp   n1p   VSS   sky130_fd_pr__res_high_po_0p35 l=5      $ 6.7 kOhm, LHP zero near the crossing
XRZM   nzm   n1m   VSS   sky130_fd_pr__res_high_po_0p35 l=5      $ 6.7 kOhm, LHP zero near the crossing

* ----------------------------------------------------------------------------
* Output common-mode feedback
* ----------------------------------------------------------------------------
XRSP   OUTP  vs    VSS   sky130_fd_pr__res_high_po_0p35 l=900    $ 1 MOhm, light load on the outputs
XRSM   OUTM  vs    VSS   sky130_fd_pr__res_high_po_0p35 l=900    $ 1 MOhm, light load on the outputs
XMC1   cmp   vs    ctail VSS   sky130_fd_pr__nfet_01v8_lvt W=8     L=1    ad=2.32  as=2.32  pd=16.58  ps=16.58  $ lvt, inputs sit at VCM
XMC2   cmr   VCM   ctail VSS   sky130_fd_pr__nfet_01v8_lvt W=8     L=1    ad=2.32  as=2.32  pd=16.58  ps=16.58  $ lvt, inputs sit at VCM
XMC3   cmp   cmp   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=6     L=0.75 ad=1.74  as=1.74  pd=12.58  ps=12.58  $ 5 uA diode
XMC4   cmr   cmr   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=6     L=0.75 ad=1.74  as=1.74  pd=12.58  ps=12.58  $ balances the pair
XMC5   cmn   cmp   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=6     L=0.75 ad=1.74  as=1.74  pd=12.58  ps=12.58  $ 1:1 into the sink reference
XMC6   cmn   cmn   VSS   VSS   sky130_fd_pr__nfet_01v8     W=4     L=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ sink reference, 1:15

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
CW1    n1p   VSS   10f     $ wire, est.
CW2    n1m   VSS   10f     $ wire, est.
CW3    OUTP  VSS   30f     $ wire, est.
CW4    OUTM  VSS   30f     $ wire, est.
CW5    vs    VSS   5f      $ wire, est.
CW6    cmn   VSS   10f     $ wire, est.
CW7    IB    VSS   20f     $ wire, est.

.ends ota
