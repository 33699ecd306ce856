meeqsense dc transfer, whole channel on transistors
* ============================================================================
* dc.sp   whole channel, reset, 20 cycles, then 400 counted cycles
* ============================================================================
* Run through channel.tcl, which fills in the @...@ fields and reads the
* table that wrdata writes.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integrator.spice
.include @ROOT@/spice/meeqsense.spice

* A relative tolerance of 3e-3 and the KLU solver keep one 440-cycle run
* within minutes; the DC figures were checked against runs at the default
* 1e-3. Device bypass stays off, because it loses charge on VCM and the
* integrating nodes.
* The trapezoidal rule stays, undamped: the Gear rule and a damping of
* xmu=0.4 each let more latches lose their state, not fewer (design notes,
* section 1.11).
.option reltol=3e-3 bypass=0 klu

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
vdd     vdd      0        {vdd}
* reference current from a cascoded source
iref    vdd      iref     2.5u
rref    vdd      iref     500Meg
cref    iref     0        1p

* ----------------------------------------------------------------------------
* Input: sense-mirror outputs, cascoded
* ----------------------------------------------------------------------------
iinp    0        inp      @INP@
rinp    inp      0        100Meg
cinp    inp      0        2p
iinm    0        inm      @INM@
rinm    inm      0        100Meg
cinm    inm      0        2p

* ----------------------------------------------------------------------------
* Clock, reset, range and chop
* ----------------------------------------------------------------------------
vclk    clk_src  0        pulse(0 {vdd} 99.8n 0.2n 0.2n 99.8n 200n)
rclk    clk_src  clk_in   50
xclkbuf clk_in   0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vrst    rst_src  0        pwl(0 0 390n 0 391n {vdd})
rrst    rst_src  rst_n    1k
vrange  rng_src  0        @RANGE@
rrange  rng_src  range    1k
vchop   chop_src 0        @CHOP@
rchop   chop_src chop     1k

* ----------------------------------------------------------------------------
* Channel, loaded by the decimator's input register
* ----------------------------------------------------------------------------
xdut    vdd 0 inp inm iref clk rst_n range chop d1 d0 meeqsense
xreg1   clk d1 rst_n 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xreg0   clk d0 rst_n 0 0 vdd vdd q0 sky130_fd_sc_hd__dfrtp_1

* Breakpoints just after each rising clock edge keep the steps short while
* the flip-flops switch. Long steps across an edge let the second sampler of
* a converter take the first one's new state, so counts were lost.
vmark   mark     0        pulse(0 1 100.1n 0.2n 0.2n 0.2n 200n)
rmark   mark     0        1k

* Ring states: neither ring leaves an exact operating point, so each starts
* from alternate levels.
.ic v(xdut.xicop.n1)=0 v(xdut.xicop.n2)={vdd} v(xdut.xicop.n3)=0 v(xdut.xicop.n4)={vdd} v(xdut.xicop.n5)=0
.ic v(xdut.xicom.n1)=0 v(xdut.xicom.n2)={vdd} v(xdut.xicom.n3)=0 v(xdut.xicom.n4)={vdd} v(xdut.xicom.n5)=0

.control
save v(d1) v(d0) v(xdut.intp) v(xdut.intm) v(xdut.vcm) v(xdut.icop) v(xdut.icom) v(inp) v(inm) v(xdut.kap) v(xdut.kam) v(xdut.kbp) v(xdut.kbm)
tran 2n @STOP@ 0 20n
linearize v(d1) v(d0) v(xdut.intp) v(xdut.intm) v(xdut.vcm) v(xdut.icop) v(xdut.icom) v(inp) v(inm) v(xdut.kap) v(xdut.kam) v(xdut.kbp) v(xdut.kbm)
wrdata @DATA@ v(d1) v(d0) v(xdut.intp) v(xdut.intm) v(xdut.vcm) v(xdut.icop) v(xdut.icom) v(inp) v(inm) v(xdut.kap) v(xdut.kam) v(xdut.kbp) v(xdut.kbm)
.endc
.end
