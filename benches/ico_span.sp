ico_span: oscillator frequency over the transconductor span
* ============================================================================
* ico_span.sp   oscillator frequency over the transconductor span
* ============================================================================
.include ../spice/gm.spice
.include ../spice/mirror.spice
.include ../spice/ico.spice

Vdd   vdd   0     {vdd}

* ----------------------------------------------------------------------------
* Bias currents
* ----------------------------------------------------------------------------
Ibg   vdd   ibg   2.5u
Rbg   vdd   ibg   100Meg
Cbg   vdd   ibg   1p
Ibp   vdd   ibp   2.5u
Rbp   vdd   ibp   100Meg
Cbp   vdd   ibp   1p
Ibm   vdd   ibm   2.5u
Rbm   vdd   ibm   100Meg
Cbm   vdd   ibm   1p

* ----------------------------------------------------------------------------
* Differential input around VCM
* ----------------------------------------------------------------------------
* Steps of the differential input: 0, +50 mV, -50 mV, then +/-0.5 V to reach
* the clamp each way. Each half is driven through 10 kOhm.
Vcm   vcm   0     {vdd/2}
Vdp   dp    vcm   PWL(0 0  12u 0  12.1u  25m  24u  25m  24.1u -25m  36u -25m  36.1u  250m  52u  250m  52.1u -250m  68u -250m)
Vdm   dm    vcm   PWL(0 0  12u 0  12.1u -25m  24u -25m  24.1u  25m  36u  25m  36.1u -250m  52u -250m  52.1u  250m  68u  250m)
Rinp  dp    inp   10k
Rinm  dm    inm   10k

* ----------------------------------------------------------------------------
* Transconductor, mirrors and oscillators
* ----------------------------------------------------------------------------
* Vap only measures the control current of the P oscillator.
Xgm   vdd   0     inp   inm   gp    gn    ibg   gm
Xmp   vdd   0     gp    mp    mirror
Vap   mp    ctp   0
Xmm   vdd   0     gn    ctm   mirror
Xicp  vdd   0     ctp   ibp   op    ico
Xicm  vdd   0     ctm   ibm   om    ico

* ----------------------------------------------------------------------------
* First stages of the converters
* ----------------------------------------------------------------------------
Vclk  clk   0     0
Vrst  rstb  0     {vdd}
Xivp  op    0     0     vdd   vdd   opb   sky130_fd_sc_hd__inv_1
Xffp  clk   opb   rstb  0     0     vdd   vdd   qp    sky130_fd_sc_hd__dfrtp_1
Xivm  om    0     0     vdd   vdd   omb   sky130_fd_sc_hd__inv_1
Xffm  clk   omb   rstb  0     0     vdd   vdd   qm    sky130_fd_sc_hd__dfrtp_1

* Rings start from alternating states
.ic v(xicp.n1)=0 v(xicp.n2)={vdd} v(xicp.n3)=0 v(xicp.n4)={vdd} v(xicp.n5)=0
.ic v(xicm.n1)=0 v(xicm.n2)={vdd} v(xicm.n3)=0 v(xicm.n4)={vdd} v(xicm.n5)=0

* ----------------------------------------------------------------------------
* Frequency in each window
* ----------------------------------------------------------------------------
* Each window starts 4 us after its step. Six periods are timed near zero
* input. At the clamp eight periods are timed on the fast side and two on the
* slow side, which runs near 0.4 MHz.
.control
save v(vdd) v(op) v(om) i(vap)
tran 4n 68u
let th = 0.5*v(vdd)[0]
let f = vector(10)
let start = vector(5)
let start[0] = 4u
let start[1] = 16u
let start[2] = 28u
let start[3] = 40u
let start[4] = 56u
let k = 0
while k < 5
  let t0 = start[k]
  let periods = 2
  if k < 3
    let periods = 6
  end
  let last = periods + 1
  meas tran tedge1 when v(op)=$&th rise=1 td=$&t0
  meas tran tedge2 when v(op)=$&th rise=$&last td=$&t0
  let f[2*k] = periods/(tedge2 - tedge1)
  meas tran tedge1 when v(om)=$&th rise=1 td=$&t0
  meas tran tedge2 when v(om)=$&th rise=$&last td=$&t0
  let f[2*k+1] = periods/(tedge2 - tedge1)
  let k = k + 1
end
meas tran tedge1 when v(op)=$&th rise=1 td=40u
meas tran tedge2 when v(op)=$&th rise=9 td=40u
let fpmax = 8/(tedge2 - tedge1)
meas tran tedge1 when v(om)=$&th rise=1 td=56u
meas tran tedge2 when v(om)=$&th rise=9 td=56u
let fmmax = 8/(tedge2 - tedge1)
let f0 = f[0]/1e6
let kgain = ((f[2] - f[3]) - (f[4] - f[5]))/0.1/1e6
let fmax = fpmax/1e6
if fmmax > fpmax
  let fmax = fmmax/1e6
end
let fmin = f[7]/1e6
if f[8] < f[7]
  let fmin = f[8]/1e6
end
meas tran ictl avg i(vap) from=4u to=12u
let i0 = ictl*1e6
echo "i0_ua = $&i0"
echo "f0_mhz = $&f0"
echo "kgain_mhz_per_v = $&kgain"
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
.endc
.end
