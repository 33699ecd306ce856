meeqsense model parameters: oscillator frequency against control current
* ============================================================================
* ico_curve.sp   transconductor, mirrors and rings over the input span
* ============================================================================
* Run through model.tcl, which fills in the @...@ fields and reads the table
* that wrdata writes. @STEPS@ is the differential input waveform.
.include @HEADER@
.include @NETLIST@

vdd       vdd      0        {vdd}

* ----------------------------------------------------------------------------
* Bias, fed as by the array's uncascoded sub-unit
* ----------------------------------------------------------------------------
* An ideal sink on IBIAS admits a false operating point far below ground,
* so a copy of the array's NMOS sub-unit stands in.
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
vdp       dp       vcm      @STEPS@
edm       dm       vcm      dp       vcm      -1
rinp      dp       intp     10k
rinm      dm       intm     10k

* ----------------------------------------------------------------------------
* Transconductor, mirrors and rings
* ----------------------------------------------------------------------------
* As in the channel, gm takes intm on its positive input. vctp and vctm only
* read the control currents.
xgm       vdd 0 intm intp gmp gmm ib_gm gm
xcmp      vdd 0 gmp mp mirror
vctp      mp       ctrlp    0
xcmm      vdd 0 gmm mm mirror
vctm      mm       ctrlm    0
xicop     vdd 0 ctrlp ib_icop icop ico
xicom     vdd 0 ctrlm ib_icom icom ico

* first stages of the converters
vclk      clk      0        0
vrst      rstb     0        {vdd}
xivp      icop 0 0 vdd vdd icopb sky130_fd_sc_hd__inv_1
xffp      clk icopb rstb 0 0 vdd vdd qp sky130_fd_sc_hd__dfrtp_1
xivm      icom 0 0 vdd vdd icomb sky130_fd_sc_hd__inv_1
xffm      clk icomb rstb 0 0 vdd vdd qm sky130_fd_sc_hd__dfrtp_1

.ic v(xicop.n1)=0 v(xicop.n2)={vdd} v(xicop.n3)=0 v(xicop.n4)={vdd} v(xicop.n5)=0
.ic v(xicom.n1)=0 v(xicom.n2)={vdd} v(xicom.n3)=0 v(xicom.n4)={vdd} v(xicom.n5)=0

.control
save v(icop) v(icom) i(vctp) i(vctm) v(dp) v(vcm)
tran 4n @STOP@ 0 20n
linearize v(icop) v(icom) i(vctp) i(vctm) v(dp) v(vcm)
wrdata @DATA@ v(icop) v(icom) i(vctp) i(vctm) v(dp) v(vcm)
.endc
.end
