* ============================================================================
* bias.spice   reference mirrors, cascode biases and VCM divider
* ============================================================================
.subckt bias VDD VSS IBIAS VCM IB_OTA IB_GM IB_ICM IB_ICOP IB_ICOM IB_NCAS IB_DACP IB_PCAS

* ----------------------------------------------------------------------------
* NMOS reference line
* ----------------------------------------------------------------------------
* The array sinks 2.5 uA from the PMOS master at IBIAS. A plain copy of
* the master makes the NMOS line, and no copy that feeds a master or a
* cascode stack is cascoded, so that no bias depends on itself.
XMP2    nref     IBIAS VDD    VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2.5 uA, copy of the master
XMN0    nref     nref  VSS    VSS  sky130_fd_pr__nfet_01v8     W=2    L=8   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ diode of the NMOS line, long L for matching
XMN2    vpc      nref  VSS    VSS  sky130_fd_pr__nfet_01v8     W=2    L=8   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 2.5 uA into the PMOS cascode stack

* ----------------------------------------------------------------------------
* PMOS master and cascode bias
* ----------------------------------------------------------------------------
XMP0    vbpx     IBIAS VDD    VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ master, Vsd matched to the outputs
XMPC0   IBIAS    vpc   vbpx   VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ master cascode
XMPB1   vpcx     vpc   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt W=1    L=4   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ triode foot of the cascode stack
XMPB2   vpc      vpc   vpcx   VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ diode, puts VPC one Vsd below the cascode need

* ----------------------------------------------------------------------------
* NMOS cascode bias
* ----------------------------------------------------------------------------
XMP1    pnx      IBIAS VDD    VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2.5 uA source
XMPC1   vnc      vpc   pnx    VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ cascode
XMNB2   vnc      vnc   vncx   VSS  sky130_fd_pr__nfet_01v8     W=4    L=1   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ diode, matches the NMOS cascodes
XMNB1   vncx     vnc   VSS    VSS  sky130_fd_pr__nfet_01v8     W=0.5  L=4   ad=0.145 as=0.145 pd=1.58   ps=1.58   $ triode foot, sets the cascode margin

* ----------------------------------------------------------------------------
* Sourced outputs
* ----------------------------------------------------------------------------
XMS_ota xota     IBIAS VDD    VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2.5 uA, copy of the master
XMC_ota IB_OTA   vpc   xota   VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ cascode for output resistance
XMS_gm  xgm      IBIAS VDD    VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2.5 uA, copy of the master
XMC_gm  IB_GM    vpc   xgm    VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ cascode for output resistance
XMS_icm xicm     IBIAS VDD    VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2.5 uA, copy of the master
XMC_icm IB_ICM   vpc   xicm   VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ cascode for output resistance
XMS_icop xicop    IBIAS VDD    VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2.5 uA, copy of the master
XMC_icop IB_ICOP  vpc   xicop  VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ cascode for output resistance
XMS_icom xicom    IBIAS VDD    VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2.5 uA, copy of the master
XMC_icom IB_ICOM  vpc   xicom  VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ cascode for output resistance
XMS_ncas xncas    IBIAS VDD    VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2.5 uA, copy of the master
XMC_ncas IB_NCAS  vpc   xncas  VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ cascode for output resistance

* ----------------------------------------------------------------------------
* Sunk outputs
* ----------------------------------------------------------------------------
XMS_dacp xdacp    nref  VSS    VSS  sky130_fd_pr__nfet_01v8     W=2    L=8   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 2.5 uA, copy of the NMOS line
XMC_dacp IB_DACP  vnc   xdacp  VSS  sky130_fd_pr__nfet_01v8     W=4    L=1   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ cascode for output resistance
XMS_pcas xpcas    nref  VSS    VSS  sky130_fd_pr__nfet_01v8     W=2    L=8   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 2.5 uA, copy of the NMOS line
XMC_pcas IB_PCAS  vnc   xpcas  VSS  sky130_fd_pr__nfet_01v8     W=4    L=1   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ cascode for output resistance

* ----------------------------------------------------------------------------
* VCM divider and decoupling
* ----------------------------------------------------------------------------
XRV1    VDD      VCM   VSS    sky130_fd_pr__res_high_po_0p35 l=45                                        $ 50 kOhm, 18 uA at 1.8 V, VCM settles in 7 us
XRV2    VCM      VSS   VSS    sky130_fd_pr__res_high_po_0p35 l=45                                        $ 50 kOhm, 18 uA at 1.8 V
* The idle bank units tie up to 60 pF of output swing to VCM, so VCM is
* decoupled with as much again to keep the CMFB loop from following it.
XMD1    VSS      VCM   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=100  L=8   ad=29.0  as=29.0  pd=200.58 ps=200.58 $ 6 pF, lvt so it stays inverted at VCM
XMD2    VSS      VCM   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=100  L=8   ad=29.0  as=29.0  pd=200.58 ps=200.58 $ 6 pF, lvt so it stays inverted at VCM
XMD3    VSS      VCM   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=100  L=8   ad=29.0  as=29.0  pd=200.58 ps=200.58 $ 6 pF, lvt so it stays inverted at VCM
XMD4    VSS      VCM   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=100  L=8   ad=29.0  as=29.0  pd=200.58 ps=200.58 $ 6 pF, lvt so it stays inverted at VCM
XMD5    VSS      VCM   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=100  L=8   ad=29.0  as=29.0  pd=200.58 ps=200.58 $ 6 pF, lvt so it stays inverted at VCM
XMD6    VSS      VCM   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=100  L=8   ad=29.0  as=29.0  pd=200.58 ps=200.58 $ 6 pF, lvt so it stays inverted at VCM
XMD7    VSS      VCM   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=100  L=8   ad=29.0  as=29.0  pd=200.58 ps=200.58 $ 6 pF, lvt so it stays inverted at VCM
XMD8    VSS      VCM   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=100  L=8   ad=29.0  as=29.0  pd=200.58 ps=200.58 $ 6 pF, lvt so it stays inverted at VCM
XMD9    VSS      VCM   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=100  L=8   ad=29.0  as=29.0  pd=200.58 ps=200.58 $ 6 pF, lvt so it stays inverted at VCM
XMD10   VSS      VCM   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=100  L=8   ad=29.0  as=29.0  pd=200.58 ps=200.58 $ 6 pF, lvt so it stays inverted at VCM

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
CW1     IBIAS    VSS   50f    $ wire, est.
CW2     nref     VSS   50f    $ wire, est.
CW3     vpc      VSS   50f    $ wire, est.
CW4     vnc      VSS   20f    $ wire, est.
CW5     VCM      VSS   100f   $ wire, est.

.ends bias
