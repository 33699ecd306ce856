* ============================================================================
* integrator.spice   OTA integrator with range-switched MIM bank
* ============================================================================
.subckt integrator VDD VSS XP XM OUTP OUTM VCM IB RANGE RST_N

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
* XP is the inverting input, so current into XP makes OUTP fall.
XAMP   VDD   VSS   XM    XP    OUTP  OUTM  VCM   IB    ota

* ----------------------------------------------------------------------------
* Switch controls
* ----------------------------------------------------------------------------
XINV1  RANGE  VSS    VSS   VDD   VDD   rangeb          sky130_fd_sc_hd__inv_1
XINV2  RST_N  VSS    VSS   VDD   VDD   rst             sky130_fd_sc_hd__inv_1
XNOR1  RST_N  rangeb VSS   VSS   VDD   VDD    rstsw    sky130_fd_sc_hd__nor2_1
XINV3  rstsw  VSS    VSS   VDD   VDD   rstswb          sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Capacitor bank, OUTP side
* ----------------------------------------------------------------------------
* Bottom plates (c0) have the larger parasitic and sit on the output.
XC0P   OUTP  XP     sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5                                                  $ 10 pF, 0.05 V a code
XC1P   OUTP  t1p    sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5                                                  $ 10 pF, 0.05 V a code
XC2P   OUTP  t2p    sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5                                                  $ 10 pF, 0.05 V a code
XC3P   OUTP  t3p    sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5                                                  $ 10 pF, 0.05 V a code

* range switches
XN1P   t1p   RANGE  XP    VSS  sky130_fd_pr__nfet_01v8_lvt W=10  L=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ low Ron, in series with Cint
XP1P   t1p   rangeb XP    VDD  sky130_fd_pr__pfet_01v8_lvt W=20  L=0.35  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ pair with the NMOS at mid-rail
XH1P   t1p   rangeb VCM   VSS  sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ idle hold, speed irrelevant
XG1P   t1p   RANGE  VCM   VDD  sky130_fd_pr__pfet_01v8_lvt W=4   L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ idle hold, speed irrelevant
XN2P   t2p   RANGE  XP    VSS  sky130_fd_pr__nfet_01v8_lvt W=10  L=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ low Ron, in series with Cint
XP2P   t2p   rangeb XP    VDD  sky130_fd_pr__pfet_01v8_lvt W=20  L=0.35  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ pair with the NMOS at mid-rail
XH2P   t2p   rangeb VCM   VSS  sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ idle hold, speed irrelevant
XG2P   t2p   RANGE  VCM   VDD  sky130_fd_pr__pfet_01v8_lvt W=4   L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ idle hold, speed irrelevant
XN3P   t3p   RANGE  XP    VSS  sky130_fd_pr__nfet_01v8_lvt W=10  L=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ low Ron, in series with Cint
XP3P   t3p   rangeb XP    VDD  sky130_fd_pr__pfet_01v8_lvt W=20  L=0.35  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ pair with the NMOS at mid-rail
XH3P   t3p   rangeb VCM   VSS  sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ idle hold, speed irrelevant
XG3P   t3p   RANGE  VCM   VDD  sky130_fd_pr__pfet_01v8_lvt W=4   L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ idle hold, speed irrelevant

* reset switches
* Switched units are reset only while they are in. Resetting an idle unit
* would tie the output to VCM and pull the divider off its value.
XR0P   OUTP  rst    XP    VSS  sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ small, for low leakage
XS0P   OUTP  RST_N  XP    VDD  sky130_fd_pr__pfet_01v8_lvt W=4   L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ small, for low leakage
XR1P   OUTP  rstsw  t1p   VSS  sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ small, for low leakage
XS1P   OUTP  rstswb t1p   VDD  sky130_fd_pr__pfet_01v8_lvt W=4   L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ small, for low leakage
XR2P   OUTP  rstsw  t2p   VSS  sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ small, for low leakage
XS2P   OUTP  rstswb t2p   VDD  sky130_fd_pr__pfet_01v8_lvt W=4   L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ small, for low leakage
XR3P   OUTP  rstsw  t3p   VSS  sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ small, for low leakage
XS3P   OUTP  rstswb t3p   VDD  sky130_fd_pr__pfet_01v8_lvt W=4   L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ small, for low leakage

* ----------------------------------------------------------------------------
* Capacitor bank, OUTM side
* ----------------------------------------------------------------------------
XC0M   OUTM  XM     sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5                                                  $ 10 pF, 0.05 V a code
XC1M   OUTM  t1m    sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5                                                  $ 10 pF, 0.05 V a code
XC2M   OUTM  t2m    sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5                                                  $ 10 pF, 0.05 V a code
XC3M   OUTM  t3m    sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5                                                  $ 10 pF, 0.05 V a code

* range switches
XN1M   t1m   RANGE  XM    VSS  sky130_fd_pr__nfet_01v8_lvt W=10  L=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ low Ron, in series with Cint
XP1M   t1m   rangeb XM    VDD  sky130_fd_pr__pfet_01v8_lvt W=20  L=0.35  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ pair with the NMOS at mid-rail
XH1M   t1m   rangeb VCM   VSS  sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ idle hold, speed irrelevant
XG1M   t1m   RANGE  VCM   VDD  sky130_fd_pr__pfet_01v8_lvt W=4   L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ idle hold, speed irrelevant
XN2M   t2m   RANGE  XM    VSS  sky130_fd_pr__nfet_01v8_lvt W=10  L=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ low Ron, in series with Cint
XP2M   t2m   rangeb XM    VDD  sky130_fd_pr__pfet_01v8_lvt W=20  L=0.35  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ pair with the NMOS at mid-rail
XH2M   t2m   rangeb VCM   VSS  sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ idle hold, speed irrelevant
XG2M   t2m   RANGE  VCM   VDD  sky130_fd_pr__pfet_01v8_lvt W=4   L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ idle hold, speed irrelevant
XN3M   t3m   RANGE  XM    VSS  sky130_fd_pr__nfet_01v8_lvt W=10  L=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ low Ron, in series with Cint
XP3M   t3m   rangeb XM    VDD  sky130_fd_pr__pfet_01v8_lvt W=20  L=0.35  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ pair with the NMOS at mid-rail
XH3M   t3m   rangeb VCM   VSS  sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ idle hold, speed irrelevant
XG3M   t3m   RANGE  VCM   VDD  sky130_fd_pr__pfet_01v8_lvt W=4   L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ idle hold, speed irrelevant

* reset switches
XR0M   OUTM  rst    XM    VSS  sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ small, for low leakage
XS0M   OUTM  RST_N  XM    VDD  sky130_fd_pr__pfet_01v8_lvt W=4   L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ small, for low leakage
XR1M   OUTM  rstsw  t1m   VSS  sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ small, for low leakage
XS1M   OUTM  rstswb t1m   VDD  sky130_fd_pr__pfet_01v8_lvt W=4   L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ small, for low leakage
XR2M   OUTM  rstsw  t2m   VSS  sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ small, for low leakage
XS2M   OUTM  rstswb t2m   VDD  sky130_fd_pr__pfet_01v8_lvt W=4   L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ small, for low leakage
XR3M   OUTM  rstsw  t3m   VSS  sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ small, for low leakage
XS3M   OUTM  rstswb t3m   VDD  sky130_fd_pr__pfet_01v8_lvt W=4   L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ small, for low leakage

* ----------------------------------------------------------------------------
* Parasitics
* ----------------------------------------------------------------------------
CB1    OUTP  VSS   0.6p   $ four bottom plates, est.
CB2    OUTM  VSS   0.6p   $ four bottom plates, est.
CW1    XP    VSS   50f    $ wire, est.
CW2    XM    VSS   50f    $ wire, est.
CW3    OUTP  VSS   50f    $ wire, est.
CW4    OUTM  VSS   50f    $ wire, est.
CWP1   t1p   VSS   20f    $ wire, est.
CWP2   t2p   VSS   20f    $ wire, est.
CWP3   t3p   VSS   20f    $ wire, est.
CWM1   t1m   VSS   20f    $ wire, est.
CWM2   t2m   VSS   20f    $ wire, est.
CWM3   t3m   VSS   20f    $ wire, est.

.ends integrator
