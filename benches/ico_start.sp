ico_start: oscillator start-up from written states
* ============================================================================
* ico_start.sp   oscillator start-up from written states
* ============================================================================
.include ../spice/ico.spice

Vdd   vdd   0     {vdd}

* ----------------------------------------------------------------------------
* Twelve oscillators
* ----------------------------------------------------------------------------
* Copies 1-4 run at 2.5 uA, 5-8 at 5 uA and 9-12 at 7.5 uA. Within each group
* the stage nodes start all low, all high, alternating and at mid-rail.

Ic1    vdd   c1    2.5u
Rc1    vdd   c1    100Meg
Cc1    vdd   c1    1p
Ib1    vdd   b1    2.5u
Rb1    vdd   b1    100Meg
Cb1    vdd   b1    1p
Xo1    vdd   0     c1    b1    o1    ico
Xi1    o1    0     0     vdd   vdd   ob1   sky130_fd_sc_hd__inv_1
Cf1    ob1   0     3f

Ic2    vdd   c2    2.5u
Rc2    vdd   c2    100Meg
Cc2    vdd   c2    1p
Ib2    vdd   b2    2.5u
Rb2    vdd   b2    100Meg
Cb2    vdd   b2    1p
Xo2    vdd   0     c2    b2    o2    ico
Xi2    o2    0     0     vdd   vdd   ob2   sky130_fd_sc_hd__inv_1
Cf2    ob2   0     3f

Ic3    vdd   c3    2.5u
Rc3    vdd   c3    100Meg
Cc3    vdd   c3    1p
Ib3    vdd   b3    2.5u
Rb3    vdd   b3    100Meg
Cb3    vdd   b3    1p
Xo3    vdd   0     c3    b3    o3    ico
Xi3    o3    0     0     vdd   vdd   ob3   sky130_fd_sc_hd__inv_1
Cf3    ob3   0     3f

Ic4    vdd   c4    2.5u
Rc4    vdd   c4    100Meg
Cc4    vdd   c4    1p
Ib4    vdd   b4    2.5u
Rb4    vdd   b4    100Meg
Cb4    vdd   b4    1p
Xo4    vdd   0     c4    b4    o4    ico
Xi4    o4    0     0     vdd   vdd   ob4   sky130_fd_sc_hd__inv_1
Cf4    ob4   0     3f

Ic5    vdd   c5    5u
Rc5    vdd   c5    100Meg
Cc5    vdd   c5    1p
Ib5    vdd   b5    2.5u
Rb5    vdd   b5    100Meg
Cb5    vdd   b5    1p
Xo5    vdd   0     c5    b5    o5    ico
Xi5    o5    0     0     vdd   vdd   ob5   sky130_fd_sc_hd__inv_1
Cf5    ob5   0     3f

Ic6    vdd   c6    5u
Rc6    vdd   c6    100Meg
Cc6    vdd   c6    1p
Ib6    vdd   b6    2.5u
Rb6    vdd   b6    100Meg
Cb6    vdd   b6    1p
Xo6    vdd   0     c6    b6    o6    ico
Xi6    o6    0     0     vdd   vdd   ob6   sky130_fd_sc_hd__inv_1
Cf6    ob6   0     3f

Ic7    vdd   c7    5u
Rc7    vdd   c7    100Meg
Cc7    vdd   c7    1p
Ib7    vdd   b7    2.5u
Rb7    vdd   b7    100Meg
Cb7    vdd   b7    1p
Xo7    vdd   0     c7    b7    o7    ico
Xi7    o7    0     0     vdd   vdd   ob7   sky130_fd_sc_hd__inv_1
Cf7    ob7   0     3f

Ic8    vdd   c8    5u
Rc8    vdd   c8    100Meg
Cc8    vdd   c8    1p
Ib8    vdd   b8    2.5u
Rb8    vdd   b8    100Meg
Cb8    vdd   b8    1p
Xo8    vdd   0     c8    b8    o8    ico
Xi8    o8    0     0     vdd   vdd   ob8   sky130_fd_sc_hd__inv_1
Cf8    ob8   0     3f

Ic9    vdd   c9    7.5u
Rc9    vdd   c9    100Meg
Cc9    vdd   c9    1p
Ib9    vdd   b9    2.5u
Rb9    vdd   b9    100Meg
Cb9    vdd   b9    1p
Xo9    vdd   0     c9    b9    o9    ico
Xi9    o9    0     0     vdd   vdd   ob9   sky130_fd_sc_hd__inv_1
Cf9    ob9   0     3f

Ic10   vdd   c10   7.5u
Rc10   vdd   c10   100Meg
Cc10   vdd   c10   1p
Ib10   vdd   b10   2.5u
Rb10   vdd   b10   100Meg
Cb10   vdd   b10   1p
Xo10   vdd   0     c10   b10   o10   ico
Xi10   o10   0     0     vdd   vdd   ob10  sky130_fd_sc_hd__inv_1
Cf10   ob10  0     3f

Ic11   vdd   c11   7.5u
Rc11   vdd   c11   100Meg
Cc11   vdd   c11   1p
Ib11   vdd   b11   2.5u
Rb11   vdd   b11   100Meg
Cb11   vdd   b11   1p
Xo11   vdd   0     c11   b11   o11   ico
Xi11   o11   0     0     vdd   vdd   ob11  sky130_fd_sc_hd__inv_1
Cf11   ob11  0     3f

Ic12   vdd   c12   7.5u
Rc12   vdd   c12   100Meg
Cc12   vdd   c12   1p
Ib12   vdd   b12   2.5u
Rb12   vdd   b12   100Meg
Cb12   vdd   b12   1p
Xo12   vdd   0     c12   b12   o12   ico
Xi12   o12   0     0     vdd   vdd   ob12  sky130_fd_sc_hd__inv_1
Cf12   ob12  0     3f

* ----------------------------------------------------------------------------
* Initial states
* ----------------------------------------------------------------------------
.ic v(xo1.n1)=0 v(xo1.n2)=0 v(xo1.n3)=0 v(xo1.n4)=0 v(xo1.n5)=0
.ic v(xo2.n1)={vdd} v(xo2.n2)={vdd} v(xo2.n3)={vdd} v(xo2.n4)={vdd} v(xo2.n5)={vdd}
.ic v(xo3.n1)=0 v(xo3.n2)={vdd} v(xo3.n3)=0 v(xo3.n4)={vdd} v(xo3.n5)=0
.ic v(xo4.n1)={vdd/2} v(xo4.n2)={vdd/2} v(xo4.n3)={vdd/2} v(xo4.n4)={vdd/2} v(xo4.n5)={vdd/2}
.ic v(xo5.n1)=0 v(xo5.n2)=0 v(xo5.n3)=0 v(xo5.n4)=0 v(xo5.n5)=0
.ic v(xo6.n1)={vdd} v(xo6.n2)={vdd} v(xo6.n3)={vdd} v(xo6.n4)={vdd} v(xo6.n5)={vdd}
.ic v(xo7.n1)=0 v(xo7.n2)={vdd} v(xo7.n3)=0 v(xo7.n4)={vdd} v(xo7.n5)=0
.ic v(xo8.n1)={vdd/2} v(xo8.n2)={vdd/2} v(xo8.n3)={vdd/2} v(xo8.n4)={vdd/2} v(xo8.n5)={vdd/2}
.ic v(xo9.n1)=0 v(xo9.n2)=0 v(xo9.n3)=0 v(xo9.n4)=0 v(xo9.n5)=0
.ic v(xo10.n1)={vdd} v(xo10.n2)={vdd} v(xo10.n3)={vdd} v(xo10.n4)={vdd} v(xo10.n5)={vdd}
.ic v(xo11.n1)=0 v(xo11.n2)={vdd} v(xo11.n3)=0 v(xo11.n4)={vdd} v(xo11.n5)=0
.ic v(xo12.n1)={vdd/2} v(xo12.n2)={vdd/2} v(xo12.n3)={vdd/2} v(xo12.n4)={vdd/2} v(xo12.n5)={vdd/2}

* ----------------------------------------------------------------------------
* Start delay in steady periods
* ----------------------------------------------------------------------------
.control
save v(vdd) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) v(o8) v(o9) v(o10) v(o11) v(o12)
tran 10n 21u
let th = 0.5*v(vdd)[0]
let worst = -10
let k = 1
while k <= 12
  let n = k
  meas tran tfive when v(o$&n)=$&th rise=5
  meas tran tten when v(o$&n)=$&th rise=10
  meas tran televen when v(o$&n)=$&th rise=11
  let period = televen - tten
  let delay = (tfive - 5*period)/period
  echo "case $&n delay $&delay period $&period"
  if delay > worst
    let worst = delay
  end
  let k = k + 1
end
echo "start_periods = $&worst"
.endc
.end
