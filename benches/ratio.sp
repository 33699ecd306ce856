full-scale ratio of the DAC, +/-10 uA over +/-2.5 uA range

* ============================================================================
* ratio.sp   DAC full-scale step in both ranges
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
* The keys start at y = +1, both steered units on XP.
Vkap      kap_src  0        {vdd}
Rkap      kap_src  kap      1k
Vkam      kam_src  0        0
Rkam      kam_src  kam      1k
Vkbp      kbp_src  0        {vdd}
Rkbp      kbp_src  kbp      1k
Vkbm      kbm_src  0        0
Rkbm      kbm_src  kbm      1k
Vrange    rng_src  0        0
Rrange    rng_src  rng      1k
Vchop     chop_src 0        0
Rchop     chop_src chop     1k

Xdut      vdd 0 xp xm kap kam kbp kbm rng chop pref nref pcas ncas ibias dac_array

.control
* y = +1 and y = -1 in each range; every point must leave XP and XM at
* their sources (10 uA through 100 ohm is 1 mV) and each side within
* 25 uA of balance.
op
let vsup = v(vdd)
set vsup = "$&vsup"
set bad = 0
foreach range 0 1
  if $range = 1
    alter vrange dc = $vsup
  end
  alter vkap dc = $vsup
  alter vkbp dc = $vsup
  alter vkam dc = 0
  alter vkbm dc = 0
  op
  let up = i(vxp) - i(vxm)
  let worst = max(abs(i(vxp)), abs(i(vxm)))
  let drift = max(abs(v(xp) - v(vdd)/2), abs(v(xm) - v(vdd)/2))
  if worst > 25e-6 | drift > 5e-3
    set bad = 1
  end
  set up = "$&up"
  alter vkap dc = 0
  alter vkbp dc = 0
  alter vkam dc = $vsup
  alter vkbm dc = $vsup
  op
  let step = $up - (i(vxp) - i(vxm))
  let worst = max(abs(i(vxp)), abs(i(vxm)))
  let drift = max(abs(v(xp) - v(vdd)/2), abs(v(xm) - v(vdd)/2))
  if worst > 25e-6 | drift > 5e-3
    set bad = 1
  end
  set step$range = "$&step"
end
if $bad = 0
  let fs_ratio = $step1/$step0
  echo "fs_ratio = $&fs_ratio"
else
  echo "error: operating point out of range"
end
.endc

.end
