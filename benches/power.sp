meeqsense supply power, whole channel on transistors
* ============================================================================
* power.sp   mean supply power at zero input from a transient
* ============================================================================
.include ../spice/integrator.spice
.include ../spice/meeqsense.spice

.param hirange = 1
.param vdd     = 1.8

* simulator settings as in dc.sp
.option reltol=3e-3 bypass=0 klu

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The channel has its own source, so the bench's clock buffer and the load
* register are not counted.
vdd     vdd      0        {vdd}
vbench  vbench   0        {vdd}
iref    vbench   iref     2.5u
rref    vbench   iref     500Meg
cref    iref     0        1p

* ----------------------------------------------------------------------------
* Zero input: both sense-mirror outputs idle
* ----------------------------------------------------------------------------
rinp    inp      0        100Meg
cinp    inp      0        2p
rinm    inm      0        100Meg
cinm    inm      0        2p

* ----------------------------------------------------------------------------
* Clock, reset, range and chop
* ----------------------------------------------------------------------------
vclk    clk_src  0        pulse(0 {vdd} 99.8n 0.2n 0.2n 99.8n 200n)
rclk    clk_src  clk_in   50
xclkbuf clk_in   0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
vrst    rst_src  0        pwl(0 0 390n 0 391n {vdd})
rrst    rst_src  rst_n    1k
vrange  rng_src  0        {hirange * vdd}
rrange  rng_src  range    1k
* CHOP turns 0.5 ns after rising edges 24, 49, ... after reset release
vchop   chop_src 0        pulse(0 {vdd} 5.3005u 0.5n 0.5n 4.9995u 10u)
rchop   chop_src chop     1k

* ----------------------------------------------------------------------------
* Channel, loaded by the decimator's input register
* ----------------------------------------------------------------------------
xdut    vdd 0 inp inm iref clk rst_n range chop d1 d0 meeqsense
xreg1   clk d1 rst_n 0 0 vbench vbench q1 sky130_fd_sc_hd__dfrtp_1
xreg0   clk d0 rst_n 0 0 vbench vbench q0 sky130_fd_sc_hd__dfrtp_1

* step marks after each rising clock edge and ring states, as in dc.sp
vmark   mark     0        pulse(0 1 100.1n 0.2n 0.2n 0.2n 200n)
rmark   mark     0        1k
.ic v(xdut.xicop.n1)=0 v(xdut.xicop.n2)={vdd} v(xdut.xicop.n3)=0 v(xdut.xicop.n4)={vdd} v(xdut.xicop.n5)=0
.ic v(xdut.xicom.n1)=0 v(xdut.xicom.n2)={vdd} v(xdut.xicom.n3)=0 v(xdut.xicom.n4)={vdd} v(xdut.xicom.n5)=0

* 40 cycles to settle after reset, then 40 cycles averaged
.save i(vdd)
.tran 2n 16.5u 0 20n
.meas tran idd  avg i(vdd) from=8.5u to=16.5u
.meas tran p_mw param='-idd * vdd * 1e3'
.end
