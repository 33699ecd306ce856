full-scale step of the DAC fed from IREF through the array, +/-2.5 uA range

* ============================================================================
* gain.sp   DAC full-scale step error with the bias block
* ============================================================================

.include ../spice/bias.spice
.include ../spice/dac_array.spice

Vdd       vdd      0        {vdd}

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
* IREF comes from a cascoded source on its pin and enters the array's NMOS
* reference diode, as at the top level.
Iref      vdd      nref     2.5u
Rref      vdd      nref     500Meg
Cref      nref     0        1p

* ----------------------------------------------------------------------------
* Virtual ground
* ----------------------------------------------------------------------------
* XP and XM are held at VDD/2 through 100 ohm, and the current each side
* takes from the array is read in the source behind it.
Vxp       xp_src   0        {vdd/2}
Rxp       xp_src   xp       100
Vxm       xm_src   0        {vdd/2}
Rxm       xm_src   xm       100

* ----------------------------------------------------------------------------
* Bias block and its other loads
* ----------------------------------------------------------------------------
* The icmfb output is stood in for by its nominal 7.5 uA on PREF, beside the
* bias block's own 2.5 uA. The other lines are loaded near their working
* voltage.
Xbias     vdd 0 ibias vcm ib_ota ib_gm ib_icm ib_icop ib_icom ncas pref pcas bias
Icor      pref     0        7.5u
Rcor      pref     0        20meg
Ccor      pref     0        1p
Rl_ota    ib_ota   0        200k
Rl_gm     ib_gm    0        200k
Rl_icm    ib_icm   0        200k
Rl_icop   ib_icop  0        200k
Rl_icom   ib_icom  0        200k

* ----------------------------------------------------------------------------
* Keys, range and chop
* ----------------------------------------------------------------------------
Vkap      kap_src  0        {vdd}
Rkap      kap_src  kap      1k
Vkam      kam_src  0        0
Rkam      kam_src  kam      1k
Vkbp      kbp_src  0        {vdd}
Rkbp      kbp_src  kbp      1k
Vkbm      kbm_src  0        0
Rkbm      kbm_src  kbm      1k
Vrange    rng_src  0        {hirange*vdd}
Rrange    rng_src  rng      1k
Vchop     chop_src 0        0
Rchop     chop_src chop     1k

Xdut      vdd 0 xp xm kap kam kbp kbm rng chop pref nref pcas ncas ibias dac_array

.control
* y = +1 (both steered units on XP), then y = -1; each point must leave XP
* and XM at their sources and each side within 25 uA of balance.
op
let vsup = v(vdd)
set vsup = "$&vsup"
let worst = max(abs(i(vxp)), abs(i(vxm)))
let drift = max(abs(v(xp) - vsup/2), abs(v(xm) - vsup/2))
set bad = 0
if worst > 25e-6 | drift > 5e-3
  set bad = 1
end
let up = i(vxp) - i(vxm)
set up = "$&up"

alter vkap dc = 0
alter vkbp dc = 0
alter vkam dc = $vsup
alter vkbm dc = $vsup
op
let worst = max(abs(i(vxp)), abs(i(vxm)))
let drift = max(abs(v(xp) - v(vdd)/2), abs(v(xm) - v(vdd)/2))
if worst > 25e-6 | drift > 5e-3
  set bad = 1
end

* The step is four unit currents, 10 uA in the +/-2.5 uA range and 40 uA
* in the other.
if $bad = 0
  let step = i(vxp) - i(vxm) - $up
  let units = 4*(1 + 3*v(rng_src)/v(vdd))
  let gain_pct = 100*(step/(units*2.5e-6) - 1)
  echo "gain_pct = $&gain_pct"
else
  echo "error: operating point out of range"
end
.endc

.end
