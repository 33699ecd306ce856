* ============================================================================
* mirror.spice   unity PMOS cascode current mirror
* ============================================================================
.subckt mirror VDD VSS IN OUT

* ----------------------------------------------------------------------------
* Input side
* ----------------------------------------------------------------------------
* Both gates sit on IN. The cascodes run in deep weak inversion, so their Vgs
* is well below that of the mirror devices, which keeps the mirror devices
* saturated while IN stays one Vgs below VDD for the transconductor drains.
XM1   DIN   IN    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt  W=8    L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58  $ lvt and wide, IN above 0.57 V at slow_cold
XC1   IN    IN    DIN   VDD   sky130_fd_pr__pfet_01v8_lvt  W=96   L=2    ad=27.84 as=27.84 pd=192.58 ps=192.58 $ weak inversion, L=2 for ro

* ----------------------------------------------------------------------------
* Output side
* ----------------------------------------------------------------------------
XM2   DOUT  IN    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt  W=8    L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58  $ copy of XM1
XC2   OUT   IN    DOUT  VDD   sky130_fd_pr__pfet_01v8_lvt  W=96   L=2    ad=27.84 as=27.84 pd=192.58 ps=192.58 $ copy of XC1, holds DOUT at DIN

CIN   IN    VSS   10f                                                                                          $ wire from the transconductor, est.
COUT  OUT   VSS   10f                                                                                          $ wire to the oscillator, est.

.ends mirror
