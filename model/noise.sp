meeqsense model parameters: input-referred noise of the first stages
* ============================================================================
* noise.sp   array, integrator and transconductor noise at the input
* ============================================================================
* Run through model.tcl, which fills in the @...@ fields. The default solver
* is kept, because KLU breaks .noise.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integrator.spice

vdd       vdd      0        {vdd}

* ----------------------------------------------------------------------------
* Bias, as in the channel
* ----------------------------------------------------------------------------
iref      vdd      nref     2.5u
rref      vdd      nref     500Meg
cref      nref     0        1p
xbias     vdd 0 ibias vcm ib_ota ib_gm ib_icm ib_icop ib_icom ib_ncas pref ib_pcas bias
rl_icop   ib_icop  0        200k
rl_icom   ib_icom  0        200k

* ----------------------------------------------------------------------------
* Input node, array held at a code of zero
* ----------------------------------------------------------------------------
* iin is the differential input; the noise is referred to it.
iin       inp      inm      dc 0 ac 1
vkap      kap      0        {vdd}
vkam      kam      0        0
vkbp      kbp      0        0
vkbm      kbm      0        {vdd}
vrange    rng_src  0        {@HIRANGE@*vdd}
rrange    rng_src  range    1k
vrst      rst_src  0        {vdd}
rrst      rst_src  rst_n    1k
vchop     chop_src 0        0
rchop     chop_src chop     1k

xarray    vdd 0 inp inm kap kam kbp kbm range chop pref nref ib_pcas ib_ncas ibias dac_array
xicm      vdd 0 inp inm vcm ib_icm pref icmfb
xint      vdd 0 inp inm intp intm vcm ib_ota range rst_n integrator

* The loop is clocked, so the integrator is held at its operating point by
* large inductors across Cint. They are open in the band and add no noise.
lfp       intp     inp      1e11
lfm       intm     inm      1e11

* ----------------------------------------------------------------------------
* Transconductor and mirrors
* ----------------------------------------------------------------------------
* The mirror outputs are held near the rings' control voltage, and their
* difference is the output of the noise analysis.
xgm       vdd 0 intm intp gmp gmm ib_gm gm
xcmp      vdd 0 gmp mp mirror
xcmm      vdd 0 gmm mm mirror
vctp      mp       0        0.75
vctm      mm       0        0.75
hp        hmid     0        vctp     1
hm        hout     hmid     vctm     -1

.control
noise v(hout) iin dec 10 5 10k 1
setplot noise1
wrdata @DATA@ inoise_spectrum
setplot noise2
let total = inoise_total
echo "inband $&total"
.endc
.end
