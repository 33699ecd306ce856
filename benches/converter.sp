meeqsense converter: rings, converters, decode and code register over the clock phase
* ============================================================================
* converter.sp   quantizer path from the integrator outputs to the keys
* ============================================================================
* Run through converter.tcl, which fills in the @...@ fields and reads the
* table that wrdata writes.
.include @HEADER@
.include @NETLIST@

* The channel's own step settings (dc.sp).
.option reltol=3e-3 bypass=0 klu

vdd       vdd      0        {vdd}

* ----------------------------------------------------------------------------
* Bias, fed as by the array's uncascoded sub-unit
* ----------------------------------------------------------------------------
ifeed     vdd      nfeed    2.5u
rfeed     vdd      nfeed    500Meg
xfeed0    nfeed    nfeed    0        0    sky130_fd_pr__nfet_01v8  W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed1    ibias    nfeed    0        0    sky130_fd_pr__nfet_01v8  W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias     vdd 0 ibias vcm ib_ota ib_gm ib_icm ib_icop ib_icom ib_ncas pref ib_pcas bias

* lines of the other blocks, loaded near their working voltage
rl_ota    ib_ota   0        200k
rl_icm    ib_icm   0        200k
rl_ncas   ib_ncas  0        200k
rl_pref   pref     vdd      200k
rl_pcas   ib_pcas  vdd      200k

* ----------------------------------------------------------------------------
* Integrator outputs
* ----------------------------------------------------------------------------
* Each half of the differential step is driven through 10 kOhm about VCM.
* The bench steps the rings near f0, detuned both ways so that their edges
* walk across the clock phase, and to both clamps.
vdp       dp       vcm      @STEPS@
edm       dm       vcm      dp       vcm      -1
rinp      dp       intp     10k
rinm      dm       intm     10k
cw_intp   intp     0        20f
cw_intm   intm     0        20f

* ----------------------------------------------------------------------------
* Quantizer, wired as in the channel
* ----------------------------------------------------------------------------
xgm       vdd 0 intm intp gmp gmm ib_gm gm
xcmp      vdd 0 gmp ctrlp mirror
xcmm      vdd 0 gmm ctrlm mirror
xicop     vdd 0 ctrlp ib_icop icop ico
xicom     vdd 0 ctrlm ib_icom icom ico

xclk      clk 0 0 vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_4
cw_clk    clk_tree 0        30f
xfdcp     vdd 0 clk_tree rst_n icop outp fdc
xfdcm     vdd 0 clk_tree rst_n icom outm fdc
xkeys     vdd 0 clk_tree rst_n outp outm d1 d0 kap kam kbp kbm keys

* ----------------------------------------------------------------------------
* Clock and reset, as in the channel decks
* ----------------------------------------------------------------------------
vclk      clk_src  0        pulse(0 {vdd} 99.8n 0.2n 0.2n 99.8n 200n)
rclk      clk_src  clk_in   50
xclkbuf   clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vrst      rst_src  0        pwl(0 0 390n 0 391n {vdd})
rrst      rst_src  rst_n    1k

vmark     mark     0        pulse(0 1 100.1n 0.2n 0.2n 0.2n 200n)
rmark     mark     0        1k

* ----------------------------------------------------------------------------
* Loads: the decimator's input register and the array's keys
* ----------------------------------------------------------------------------
xreg1     clk d1 rst_n 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xreg0     clk d0 rst_n 0 0 vdd vdd q0 sky130_fd_sc_hd__dfrtp_1

* Each key drives the gate of the array's lvt switch and about 200 um of
* wire. The switches carry no current here: a unit switches where its two
* keys cross, and a unit current on a 100 Ohm hold cost three times the run
* time. XP and XM are held at VDD/2 through 100 Ohm.
cw_kap    kap      0        40f
cw_kam    kam      0        40f
cw_kbp    kbp      0        40f
cw_kbm    kbm      0        40f
vxp       xp_src   0        {vdd/2}
rxp       xp_src   xp       100
vxm       xm_src   0        {vdd/2}
rxm       xm_src   xm       100
xkeyap    xp       kap      xp       0    sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkeyam    xm       kam      xm       0    sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkeybp    xp       kbp      xp       0    sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkeybm    xm       kbm      xm       0    sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ic v(xicop.n1)=0 v(xicop.n2)={vdd} v(xicop.n3)=0 v(xicop.n4)={vdd} v(xicop.n5)=0
.ic v(xicom.n1)=0 v(xicom.n2)={vdd} v(xicom.n3)=0 v(xicom.n4)={vdd} v(xicom.n5)=0

* The raw time points are written, because a crossing is timed to a few
* picoseconds and a fixed grid would blur it.
.control
save v(clk_tree) v(icop) v(icom) v(outp) v(outm) v(d1) v(d0) v(kap) v(kam) v(kbp) v(kbm)
tran 2n @STOP@ 0 20n
wrdata @DATA@ v(clk_tree) v(icop) v(icom) v(outp) v(outm) v(d1) v(d0) v(kap) v(kam) v(kbp) v(kbm)
.endc
.end
