start-up of the bias block and the array from a supply ramp with IREF on

* ============================================================================
* startup.sp   bias and array start from zero on a VDD ramp
* ============================================================================

.include ../spice/bias.spice
.include ../spice/dac_array.spice
.include ../spice/icmfb.spice

* ----------------------------------------------------------------------------
* Supply ramp
* ----------------------------------------------------------------------------
* VDD rises from 0 in 2 us. Every node starts at zero (uic).
Vdd       vdd      0        pwl(0 0 2u {vdd})
Vhalf     half     0        pwl(0 0 2u {vdd/2})

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
* IREF is on from the start, from a PMOS mirror on the same supply, so that
* it cannot drive its pin above VDD.
Isrc      psrc     0        2.5u
Xsrc0     psrc     psrc     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=4  L=4  ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsrc1     nref     psrc     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=4  L=4  ad=1.16 as=1.16 pd=8.58 ps=8.58
Cref      nref     0        1p

* ----------------------------------------------------------------------------
* Virtual ground
* ----------------------------------------------------------------------------
* XP and XM follow VDD/2 through 100 ohm, as the integrator holds them, and
* the current each side takes from the array is read in the source behind it.
Vxp       xp_src   half     0
Rxp       xp_src   xp       100
Vxm       xm_src   half     0
Rxm       xm_src   xm       100

* ----------------------------------------------------------------------------
* Bias block, input common-mode loop and the other loads
* ----------------------------------------------------------------------------
Xbias     vdd 0 ibias vcm ib_ota ib_gm ib_icm ib_icop ib_icom ncas pref pcas bias
Xicm      vdd 0 xp xm vcm ib_icm pref icmfb
Rl_ota    ib_ota   0        200k
Rl_gm     ib_gm    0        200k
Rl_icop   ib_icop  0        200k
Rl_icom   ib_icom  0        200k

* ----------------------------------------------------------------------------
* Keys at y = +1, range and chop low
* ----------------------------------------------------------------------------
Rkap      vdd      kap      1k
Rkam      0        kam      1k
Rkbp      vdd      kbp      1k
Rkbm      0        kbm      1k
Rrange    0        rng      1k
Rchop     0        chop     1k

Xdut      vdd 0 xp xm kap kam kbp kbm rng chop pref nref pcas ncas ibias dac_array

.control
tran 10n 60u uic

* Settled when the DAC's differential current (steered units A and B, 5 uA)
* and the current that each side takes (the PMOS units, 7.5 uA a side) stay
* within 1% of their final values.
let diff = i(vxp) - i(vxm)
let side_p = i(vxp)
let side_m = i(vxm)
let end_diff = diff[length(diff) - 1]
let end_p = side_p[length(side_p) - 1]
let end_m = side_m[length(side_m) - 1]
let out_diff = abs(diff - end_diff) - 0.01*5e-6
let out_p = abs(side_p - end_p) - 0.01*7.5e-6
let out_m = abs(side_m - end_m) - 0.01*7.5e-6
meas tran t_diff when out_diff=0 cross=last
meas tran t_p when out_p=0 cross=last
meas tran t_m when out_m=0 cross=last

* A final state away from the unit currents is no start. The steered units
* both sink from XP, so the source behind XP carries -5 uA more than XM's.
if abs(end_diff + 5e-6) > 0.5e-6
  echo "error: differential current $&end_diff A at the end, not the steered units' 5 uA"
else
  let start_us = 1e6*max(max(t_diff, t_p), t_m)
  echo "start_us = $&start_us"
end
.endc

.end
