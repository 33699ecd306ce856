offset of the DAC and offset array, +/-2.5 uA range

* ============================================================================
* offset.sp   array offset at the integrator virtual ground
* ============================================================================

.include ../spice/dac_array.spice

Vdd       vdd      0        {vdd}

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
* Bias currents
* ----------------------------------------------------------------------------
* The icmfb output is stood in for by its nominal 7.5 uA, on top of the
* 2.5 uA that bias takes from PREF.
Idacp     pref     0        2.5u
Rdacp     pref     0        20meg
Cdacp     pref     0        1p
Icor      pref     0        7.5u
Rcor      pref     0        20meg
Ccor      pref     0        1p
Idacn     vdd      nref     2.5u
Rdacn     vdd      nref     20meg
Cdacn     vdd      nref     1p
Ipcas     pcas     0        2.5u
Rpcas     pcas     0        20meg
Cpcas     pcas     0        1p
Incas     vdd      ncas     2.5u
Rncas     vdd      ncas     20meg
Cncas     vdd      ncas     1p

* ----------------------------------------------------------------------------
* Keys and range
* ----------------------------------------------------------------------------
Vkap      kap_src  0        {vdd}
Rkap      kap_src  kap      1k
Vkam      kam_src  0        0
Rkam      kam_src  kam      1k
Vkbp      kbp_src  0        0
Rkbp      kbp_src  kbp      1k
Vkbm      kbm_src  0        {vdd}
Rkbm      kbm_src  kbm      1k
Vrange    rng_src  0        {hirange*vdd}
Rrange    rng_src  rng      1k

Xdut      vdd 0 xp xm kap kam kbp kbm rng pref nref pcas ncas dac_array

.control
* y = 0 with A on XP and B on XM
op
let vsup = v(vdd)
let diff = i(vxp) - i(vxm)
let worst = max(abs(i(vxp)), abs(i(vxm)))
let drift = abs(v(xp) - vsup/2)
set vsup = "$&vsup"
set diff1 = "$&diff"
set worst1 = "$&worst"
set drift1 = "$&drift"

* y = 0 with B on XP and A on XM
alter vkap dc = 0
alter vkam dc = $vsup
alter vkbp dc = $vsup
alter vkbm dc = 0
op
let diff = i(vxp) - i(vxm)
let worst = max(abs(i(vxp)), abs(i(vxm)))
let drift = abs(v(xp) - v(vdd)/2)

* A converged point leaves each side within 1 uA of balance and XP at its
* source.
if $worst1 > 1e-6 | worst > 1e-6 | $drift1 > 1e-3 | drift > 1e-3
  echo "error: operating point out of range"
else
  let offset_pct = 100*($diff1 + diff)/2/2.5e-6
  echo "offset_pct = $&offset_pct"
end
.endc

.end
