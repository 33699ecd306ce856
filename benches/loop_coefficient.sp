loop_coefficient: g = 4 Kico Gm Iu T^2 / Cint in both ranges
* ============================================================================
* loop_coefficient.sp   loop coefficient from path gain, DAC unit and Cint
* ============================================================================
.include ../spice/gm.spice
.include ../spice/mirror.spice
.include ../spice/ico.spice
.include ../spice/dac_array.spice
.include ../spice/integrator.spice

.param vdd = 1.8

Vdd       vdd      0        {vdd}

* ============================================================================
* Path gain, as in ico_span
* ============================================================================
* The inputs follow the first 36 us of ico_span (zero, then +50 mV and
* -50 mV differential), each half driven through 10 kOhm.
Ibg       vdd      ibg      2.5u
Rbg       vdd      ibg      100Meg
Cbg       vdd      ibg      1p
Ibp       vdd      ibp      2.5u
Rbp       vdd      ibp      100Meg
Cbp       vdd      ibp      1p
Ibm       vdd      ibm      2.5u
Rbm       vdd      ibm      100Meg
Cbm       vdd      ibm      1p

Vcm       vcm      0        {vdd/2}
Vdp       dp       vcm      PWL(0 0  12u 0  12.1u  25m  24u  25m  24.1u -25m  36u -25m)
Vdm       dm       vcm      PWL(0 0  12u 0  12.1u -25m  24u -25m  24.1u  25m  36u  25m)
Rinp      dp       inp      10k
Rinm      dm       inm      10k

Xgm       vdd      0        inp      inm      gp       gn       ibg      gm
Xmp       vdd      0        gp       ctp      mirror
Xmm       vdd      0        gn       ctm      mirror
Xicp      vdd      0        ctp      ibp      op       ico
Xicm      vdd      0        ctm      ibm      om       ico

Vclk      clk      0        0
Vrst      rstb     0        {vdd}
Xivp      op       0        0        vdd      vdd      opb      sky130_fd_sc_hd__inv_1
Xffp      clk      opb      rstb     0        0        vdd      vdd      qp       sky130_fd_sc_hd__dfrtp_1
Xivm      om       0        0        vdd      vdd      omb      sky130_fd_sc_hd__inv_1
Xffm      clk      omb      rstb     0        0        vdd      vdd      qm       sky130_fd_sc_hd__dfrtp_1

.ic v(xicp.n1)=0 v(xicp.n2)={vdd} v(xicp.n3)=0 v(xicp.n4)={vdd} v(xicp.n5)=0
.ic v(xicm.n1)=0 v(xicm.n2)={vdd} v(xicm.n3)=0 v(xicm.n4)={vdd} v(xicm.n5)=0

* ============================================================================
* DAC unit current, as in ratio
* ============================================================================
* One array per range, keys at y = +1. The y = -1 point is reached with
* alter. XP and XM are held at VDD/2 through 100 ohm.
.subckt unit_fixture vdd vss rangelevel kpos kneg
Vxp       xp_src   vss      {vdd/2}
Rxp       xp_src   xp       100
Vxm       xm_src   vss      {vdd/2}
Rxm       xm_src   xm       100
Idacp     pref     vss      2.5u
Rdacp     pref     vss      20meg
Cdacp     pref     vss      1p
Icor      pref     vss      7.5u
Rcor      pref     vss      20meg
Ccor      pref     vss      1p
Iref      vdd      nref     2.5u
Rref      vdd      nref     20meg
Cref      vdd      nref     1p
Ipcas     pcas     vss      2.5u
Rpcas     pcas     vss      20meg
Cpcas     pcas     vss      1p
Incas     vdd      ncas     2.5u
Rncas     vdd      ncas     20meg
Cncas     vdd      ncas     1p
Xmaster   ibias    ibias    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=4  L=4  ad=1.16 as=1.16 pd=8.58 ps=8.58
Rkap      kpos     kap      1k
Rkbp      kpos     kbp      1k
Rkam      kneg     kam      1k
Rkbm      kneg     kbm      1k
Rrange    rangelevel rng    1k
Xdut      vdd vss xp xm kap kam kbp kbm rng vss pref nref pcas ncas ibias dac_array
.ends unit_fixture

Vlow      low      0        0
Vhigh     high     0        {vdd}
Vkpos     kpos     0        {vdd}
Vkneg     kneg     0        0
Xu0       vdd      0        low      kpos     kneg     unit_fixture
Xu1       vdd      0        high     kpos     kneg     unit_fixture

* ============================================================================
* Integrating capacitance
* ============================================================================
* Outputs are driven 0.5 V a side in antiphase and XP, XM held at VCM, so the
* current into each virtual ground is that of its feedback bank alone.
.subckt cint_fixture vdd vss rangelevel
Iota      vdd      ib       2.5u
Rota      vdd      ib       20Meg
Cota      ib       vss      1p
Vref      vcm      vss      {vdd/2}
Vxp       xp       vss      {vdd/2}
Vxm       xm       vss      {vdd/2}
Vop       outp     vss      dc {vdd/2} ac 0.5
Vom       outm     vss      dc {vdd/2} ac 0.5 180
Rrange    rangelevel rng    1k
Rrst      vdd      rstn     1k
Xint      vdd vss xp xm outp outm vcm ib rng rstn integrator
.ends cint_fixture

Xc0       vdd      0        low      cint_fixture
Xc1       vdd      0        high     cint_fixture

.control
* DAC step, y = +1 to y = -1
* Every point must leave XP and XM within 5 mV of their sources and each
* side within 25 uA of balance, as in ratio.
set bad = 0
op
let vsup = v(vdd)
set vsup = "$&vsup"
let worst = max(max(abs(i(v.xu0.vxp)), abs(i(v.xu0.vxm))), max(abs(i(v.xu1.vxp)), abs(i(v.xu1.vxm))))
let drift = max(max(abs(v(xu0.xp) - $vsup/2), abs(v(xu0.xm) - $vsup/2)), max(abs(v(xu1.xp) - $vsup/2), abs(v(xu1.xm) - $vsup/2)))
if worst > 25e-6 | drift > 5e-3
  set bad = 1
end
let up0 = i(v.xu0.vxp) - i(v.xu0.vxm)
let up1 = i(v.xu1.vxp) - i(v.xu1.vxm)
set up0 = "$&up0"
set up1 = "$&up1"
alter vkpos dc = 0
alter vkneg dc = $vsup
op
let worst = max(max(abs(i(v.xu0.vxp)), abs(i(v.xu0.vxm))), max(abs(i(v.xu1.vxp)), abs(i(v.xu1.vxm))))
let drift = max(max(abs(v(xu0.xp) - $vsup/2), abs(v(xu0.xm) - $vsup/2)), max(abs(v(xu1.xp) - $vsup/2), abs(v(xu1.xm) - $vsup/2)))
if worst > 25e-6 | drift > 5e-3
  set bad = 1
end
let step0 = $up0 - (i(v.xu0.vxp) - i(v.xu0.vxm))
let step1 = $up1 - (i(v.xu1.vxp) - i(v.xu1.vxm))
* Each code moves one unit from one side to the other, so the differential
* step from y = -1 to y = +1 is four units.
let iu0 = abs(step0)/4
let iu1 = abs(step1)/4
set iu0 = "$&iu0"
set iu1 = "$&iu1"
alter vkpos dc = $vsup
alter vkneg dc = 0

* Cint a side at 10 kHz, mean of both sides
ac lin 1 10k 10k
let cint0 = (abs(imag(i(v.xc0.vxp))) + abs(imag(i(v.xc0.vxm))))/2/(2*pi*10e3*0.5)
let cint1 = (abs(imag(i(v.xc1.vxp))) + abs(imag(i(v.xc1.vxm))))/2/(2*pi*10e3*0.5)
set cint0 = "$&cint0"
set cint1 = "$&cint1"

* Path gain d(fP - fM)/dVd over +/-50 mV
save v(vdd) v(op) v(om)
tran 4n 36u
let th = 0.5*v(vdd)[0]
meas tran tp1 when v(op)=$&th rise=1 td=16u
meas tran tp2 when v(op)=$&th rise=7 td=16u
meas tran tm1 when v(om)=$&th rise=1 td=16u
meas tran tm2 when v(om)=$&th rise=7 td=16u
let dpos = 6/(tp2 - tp1) - 6/(tm2 - tm1)
meas tran tq1 when v(op)=$&th rise=1 td=28u
meas tran tq2 when v(op)=$&th rise=7 td=28u
meas tran tn1 when v(om)=$&th rise=1 td=28u
meas tran tn2 when v(om)=$&th rise=7 td=28u
let dneg = 6/(tq2 - tq1) - 6/(tn2 - tn1)
let kgain = (dpos - dneg)/0.1

* Figures
let clock_period = 200e-9
let g0 = 4*kgain*$iu0*clock_period^2/$cint0
let g1 = 4*kgain*$iu1*clock_period^2/$cint1
let kgain_mhz = kgain/1e6
let iu0_ua = $iu0*1e6
let iu1_ua = $iu1*1e6
let cint0_pf = $cint0*1e12
let cint1_pf = $cint1*1e12
if $bad = 0
  echo "kgain_mhz_per_v = $&kgain_mhz"
  echo "iu_range0_ua = $&iu0_ua"
  echo "iu_range1_ua = $&iu1_ua"
  echo "cint_range0_pf = $&cint0_pf"
  echo "cint_range1_pf = $&cint1_pf"
  echo "g_range0 = $&g0"
  echo "g_range1 = $&g1"
else
  echo "error: array operating point out of range"
end
.endc
.end
