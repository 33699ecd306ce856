meeqsense model parameters: array currents and integrating capacitance
* ============================================================================
* dac_currents.sp   array currents per key state, Cint and its bank, input nodes
* ============================================================================
* Run through model.tcl, which fills in the @...@ fields.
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

* lines of the other blocks, loaded near their working voltage
rl_ota    ib_ota   0        200k
rl_gm     ib_gm    0        200k
rl_icop   ib_icop  0        200k
rl_icom   ib_icom  0        200k

* ----------------------------------------------------------------------------
* Array and input common-mode loop at the virtual ground
* ----------------------------------------------------------------------------
* XP and XM are held at VCM by followers, and the current that each side
* takes from the array is read in the source behind it.
exp       xp_drv   0        vcm      0        1
vxp       xp_drv   xp       0
exm       xm_drv   0        vcm      0        1
vxm       xm_drv   xm       0

vkap      kap_src  0        {vdd}
rkap      kap_src  kap      1k
vkam      kam_src  0        0
rkam      kam_src  kam      1k
vkbp      kbp_src  0        {vdd}
rkbp      kbp_src  kbp      1k
vkbm      kbm_src  0        0
rkbm      kbm_src  kbm      1k
vrange    rng_src  0        {@HIRANGE@*vdd}
rrange    rng_src  range    1k
vchop     chop_src 0        0
rchop     chop_src chop     1k

xarray    vdd 0 xp xm kap kam kbp kbm range chop pref nref ib_pcas ib_ncas ibias dac_array
xicm      vdd 0 xp xm vcm ib_icm pref icmfb

* sense-mirror outputs, as the channel deck loads INP and INM
csrcp     xp       0        @SOURCE@
csrcm     xm       0        @SOURCE@

* ----------------------------------------------------------------------------
* Integrating capacitance
* ----------------------------------------------------------------------------
* The outputs are driven 0.5 V a side in antiphase with the inputs held at
* VCM, so the current into each virtual ground is that of its bank alone.
iota      vdd      ibc      2.5u
rota      vdd      ibc      20Meg
cota      ibc      0        1p
vcref     cvcm     0        {vdd/2}
vcxp      cxp      0        {vdd/2}
vcxm      cxm      0        {vdd/2}
vcop      coutp    0        dc {vdd/2} ac 0.5
vcom      coutm    0        dc {vdd/2} ac 0.5 180
rcrst     vdd      crstn    1k
xint      vdd 0 cxp cxm coutp coutm cvcm ibc range crstn integrator

.control
* key states (both units on XP, both on XM, A on XP, B on XP) with CHOP low
* and then high
op
let vsup = v(vdd)
set vsup = "$&vsup"
foreach chop 0 1
  if $chop = 1
    alter vchop dc = $vsup
  end

  alter vkap dc = $vsup
  alter vkam dc = 0
  alter vkbp dc = $vsup
  alter vkbm dc = 0
  op
  let ip = -i(vxp)
  let im = -i(vxm)
  echo "state $chop plus $&ip $&im"

  alter vkap dc = 0
  alter vkam dc = $vsup
  alter vkbp dc = 0
  alter vkbm dc = $vsup
  op
  let ip = -i(vxp)
  let im = -i(vxm)
  echo "state $chop minus $&ip $&im"

  alter vkap dc = $vsup
  alter vkam dc = 0
  op
  let ip = -i(vxp)
  let im = -i(vxm)
  echo "state $chop zero_a $&ip $&im"

  alter vkap dc = 0
  alter vkam dc = $vsup
  alter vkbp dc = $vsup
  alter vkbm dc = 0
  op
  let ip = -i(vxp)
  let im = -i(vxm)
  echo "state $chop zero_b $&ip $&im"
end

ac lin 1 10k 10k
let cint = (abs(i(vcxp)) + abs(i(vcxm))) / 2 / (2 * pi * 10e3 * 0.5)
echo "cint $&cint"

* Series resistance of the bank a side, mostly the range switches, from the
* real part of its impedance at 1 MHz. At 10 kHz the conductance across the
* bank would swamp it.
ac lin 1 1meg 1meg
let rs = (real(0.5 / i(vcxp)) - real(0.5 / i(vcxm))) / 2
echo "rs $&rs"

* Capacitance of each input node besides Cint, in the differential mode at
* 1 MHz, where the loop settles: the array, the input common-mode loop and
* the source on one side, and the integrator's own input node on the other.
* The integrator's outputs move with its inputs, so Cint carries nothing.
* The imaginary part leaves out the conductance of the array.
alter vcxp acmag = 0.5
alter vcxm acmag = 0.5
alter vcxm acphase = 180
alter vxp acmag = 0.5
alter vxm acmag = 0.5
alter vxm acphase = 180
ac lin 1 1meg 1meg
let cx = (abs(imag(i(vxp))) + abs(imag(i(vxm))) + abs(imag(i(vcxp))) + abs(imag(i(vcxm)))) / 2 / (2 * pi * 1e6 * 0.5)
echo "cx $&cx"
.endc
.end
