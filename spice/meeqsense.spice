* ============================================================================
* meeqsense.spice   battery-current channel, top level
* ============================================================================
* Instantiates the leaf blocks and the integrator; it includes none of them,
* so the netlister of each bench decides which views are simulated.
.subckt meeqsense VDD VSS INP INM IREF CLK RST_N RANGE CHOP D1 D0

* ----------------------------------------------------------------------------
* Bias and reference
* ----------------------------------------------------------------------------
* IREF enters the array's NMOS reference diode, and the bias block takes
* its own 2.5 uA from the array at ibias. The sunk output IB_DACP is the
* fixed part of the PMOS reference current, and icmfb adds the correction
* on the same line.
xbias  VDD VSS ibias vcm ib_ota ib_gm ib_icm ib_icop ib_icom ib_ncas pref
+      ib_pcas bias

* ----------------------------------------------------------------------------
* Input node: array, common-mode loop and integrator
* ----------------------------------------------------------------------------
* INP and INM are the integrator's virtual grounds XP and XM.
xarray VDD VSS INP INM kap kam kbp kbm RANGE CHOP pref IREF ib_pcas ib_ncas
+      ibias dac_array
xicm   VDD VSS INP INM vcm ib_icm pref icmfb
xint   VDD VSS INP INM intp intm vcm ib_ota RANGE RST_N integrator

* ----------------------------------------------------------------------------
* Quantizer
* ----------------------------------------------------------------------------
* A net current into INP lowers intp, and a code of +1 sinks more from INP,
* so gm takes intm on its positive input to slow the P oscillator.
xgm    VDD VSS intm intp gmp gmm ib_gm gm
xcmp   VDD VSS gmp ctrlp mirror
xcmm   VDD VSS gmm ctrlm mirror
xicop  VDD VSS ctrlp ib_icop icop ico
xicom  VDD VSS ctrlm ib_icom icom ico

* clock tree
xclk   CLK VSS VSS VDD VDD clk_tree sky130_fd_sc_hd__clkbuf_4

xfdcp  VDD VSS clk_tree RST_N icop outp fdc
xfdcm  VDD VSS clk_tree RST_N icom outm fdc
xkeys  VDD VSS clk_tree RST_N outp outm D1 D0 kap kam kbp kbm keys

* ----------------------------------------------------------------------------
* Wire loads, est.
* ----------------------------------------------------------------------------
* Array to integrator and common-mode sense: the array sits beside the
* integrator, about 150 um of metal 2 a side.
cw_inp  INP      VSS 30f
cw_inm  INM      VSS 30f
* Keys run across the array, about 200 um each.
cw_kap  kap      VSS 40f
cw_kam  kam      VSS 40f
cw_kbp  kbp      VSS 40f
cw_kbm  kbm      VSS 40f
* Integrator outputs to the transconductor
cw_intp intp     VSS 20f
cw_intm intm     VSS 20f
* Bias lines from the bias block to each block, about 300 um each
cw_vcm  vcm      VSS 60f
cw_pref pref     VSS 40f
cw_bias ibias    VSS 40f
cw_iref IREF     VSS 40f
cw_chop CHOP     VSS 40f
cw_clk  clk_tree VSS 30f
.ends meeqsense
