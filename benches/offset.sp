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
* 2.5 uA that bias takes from PREF. IREF comes from its pin source, and the
* bias feed sinks from a copy of the bias block's PMOS master diode.
Idacp     pref     0        2.5u
Rdacp     pref     0        20meg
Cdacp     pref     0        1p
Icor      pref     0        7.5u
Rcor      pref     0        20meg
Ccor      pref     0        1p
Iref      vdd      nref     2.5u
Rref      vdd      nref     20meg
Cref      vdd      nref     1p
Ipcas     pcas     0        2.5u
Rpcas     pcas     0        20meg
Cpcas     pcas     0        1p
Incas     vdd      ncas     2.5u
Rncas     vdd      ncas     20meg
Cncas     vdd      ncas     1p
Xmaster   ibias    ibias    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=4  L=4  ad=1.16 as=1.16 pd=8.58 ps=8.58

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
Vchop     chop_src 0        0
Rchop     chop_src chop     1k

Xdut      vdd 0 xp xm kap kam kbp kbm rng chop pref nref pcas ncas ibias dac_array

.control
* y = 0 in both rotation states, CHOP low and then high; a converged point
* leaves each side within 1 uA of balance and XP at its source.
op
let vsup = v(vdd)
set vsup = "$&vsup"
set bad = 0
foreach chop 0 1
  if $chop = 1
    alter vchop dc = $vsup
  end

  * A on XP, B on XM
  alter vkap dc = $vsup
  alter vkam dc = 0
  alter vkbp dc = 0
  alter vkbm dc = $vsup
  op
  let worst = max(abs(i(vxp)), abs(i(vxm)))
  let drift = abs(v(xp) - v(vdd)/2)
  if worst > 1e-6 | drift > 1e-3
    set bad = 1
  end
  let diff = i(vxp) - i(vxm)
  set diff_a = "$&diff"

  * B on XP, A on XM
  alter vkap dc = 0
  alter vkam dc = $vsup
  alter vkbp dc = $vsup
  alter vkbm dc = 0
  op
  let worst = max(abs(i(vxp)), abs(i(vxm)))
  let drift = abs(v(xp) - v(vdd)/2)
  if worst > 1e-6 | drift > 1e-3
    set bad = 1
  end
  let offset = 100*($diff_a + i(vxp) - i(vxm))/2/2.5e-6
  set offset$chop = "$&offset"
end

if $bad = 0
  let offset_pct = $offset0
  let offset_chopped_pct = ($offset0 + $offset1)/2
  echo "offset_pct = $&offset_pct"
  echo "offset_chopped_pct = $&offset_chopped_pct"
else
  echo "error: operating point out of range"
end
.endc

.end
