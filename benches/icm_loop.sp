input common-mode loop gain of the channel, both ranges

* ============================================================================
* icm_loop.sp   input common-mode loop margin, Tian probe at COR
* ============================================================================

.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/integrator.spice
.include ../spice/dac_array.spice
.include ../spice/icmfb.spice

Vdd       vdd      0        {vdd}

* ----------------------------------------------------------------------------
* Reference and unused bias outputs
* ----------------------------------------------------------------------------
Iref      vdd      nref     2.5u
Rref      vdd      nref     20meg
Cref      vdd      nref     1p

* Diodes stand in for the transconductor and ICO inputs.
XloadGm   ib_gm    ib_gm    0        0    sky130_fd_pr__nfet_01v8  W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XloadIcoP ib_icop  ib_icop  0        0    sky130_fd_pr__nfet_01v8  W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XloadIcoM ib_icom  ib_icom  0        0    sky130_fd_pr__nfet_01v8  W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Logic inputs
* ----------------------------------------------------------------------------
* Keys at y = 0 (A on XP, B on XM), reset released.
Vkap      kap_src  0        {vdd}
Rkap      kap_src  kap      1k
Vkam      kam_src  0        0
Rkam      kam_src  kam      1k
Vkbp      kbp_src  0        0
Rkbp      kbp_src  kbp      1k
Vkbm      kbm_src  0        {vdd}
Rkbm      kbm_src  kbm      1k
Vrange    rng_src  0        0
Rrange    rng_src  rng      1k
Vrst      rst_src  0        {vdd}
Rrst      rst_src  rst_n    1k
Vchop     chop_src 0        0
Rchop     chop_src chop     1k

* ----------------------------------------------------------------------------
* Channel front end
* ----------------------------------------------------------------------------
Xbias     vdd 0 ibias vcm ib_ota ib_gm ib_icm ib_icop ib_icom ncas pref pcas bias
Xint      vdd 0 xp xm outp outm vcm ib_ota rng rst_n integrator
Xdac      vdd 0 xp xm kap kam kbp kbm rng chop pref nref pcas ncas ibias dac_array
Xicm      vdd 0 xp xm vcm ib_icm cor icmfb

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
* Tian probe between the icmfb output and the PMOS reference: one AC run
* with the series voltage, one with the shunt current.
Vprobe    pref     cor      dc 0 ac 1
Iinj      0        cor      dc 0 ac 0

.control
op
let vsup = v(vdd)
set vsup = "$&vsup"
foreach range 0 1
  if $range = 1
    alter vrange dc = $vsup
  end
  alter @vprobe[acmag] = 1
  alter @iinj[acmag] = 0
  op
  let cm_error = (v(xp) + v(xm))/2 - v(vcm)
  set cm_error = "$&cm_error"
  ac dec 40 100 100meg
  let tv = -v(cor)/v(pref)
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 100 100meg
  let iy = -i(vprobe)
  let ti = (1 - iy)/iy
  let tv = {$voltage_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let t_db = db(t)
  let t_deg = 180/pi*cph(t)
  meas ac f_unity when t_db=0 fall=1
  meas ac deg_unity find t_deg at=f_unity
  let pm = 180 + deg_unity
  echo "range $range: common-mode error $cm_error V, unity gain $&f_unity Hz"
* A common-mode error above 0.1 V means the loop did not settle at its
* operating point, and no margin is printed.
  if abs($cm_error) < 0.1
    echo "pm_deg = $&pm"
  else
    echo "error: input common mode off by $cm_error V"
  end
end
.endc

.end
