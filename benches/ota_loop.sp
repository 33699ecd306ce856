ota_loop: differential and CMFB loop gain of the integrator, both ranges
* ============================================================================
* ota_loop.sp   integrator loop gains, differential and CMFB
* ============================================================================
.include ../spice/integrator.spice
.include ../spice/bias.spice
.include ../spice/gm.spice

.param vdd = 1.8
Vdd vdd 0 {vdd}

* ============================================================================
* Fixture
* ============================================================================
* The integrator's own amplifier is left without bias current, and a second
* ota instance closes the loop, so that its inputs can be opened for AC.
* The unbiased amplifier still loads the outputs with its sense resistors,
* Miller capacitors and junctions, which makes the margins slightly
* pessimistic. With dm = 1 the differential loop is opened at the amplifier
* inputs. With dm = 0 the CMFB loop is opened at both inputs of its pair and
* the differential loop is closed.
.subckt fixture vdd vss rangelevel params: dm = 1
* The array's uncascoded sub-unit feeds the bias block. An ideal sink on
* IBIAS admits a false operating point far below ground, so a copy of the
* sub-unit stands in.
Ifeed   vdd   nfeed 2.5u
Rfeed   vdd   nfeed 20Meg
Xfeed0  nfeed nfeed vss   vss  sky130_fd_pr__nfet_01v8  W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xfeed1  ibias nfeed vss   vss  sky130_fd_pr__nfet_01v8  W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBIAS   vdd   vss   ibias vcm   ibota ibgm  icm   icop  icom  incas idacp ipcas  bias

* unused bias lines, loaded near their working voltage
Rl1     icm   vss   200k
Rl2     icop  vss   200k
Rl3     icom  vss   200k
Rl5     incas vss   200k
Rl6     idacp vdd   200k
Rl7     ipcas vdd   200k

* integrator and live amplifier
Rrange  rangelevel range  1k
Rrst    vdd   rstn  1k
XINT    vdd   vss   xp    xm    outp  outm  vcm   vss   range rstn  integrator
XAMP    vdd   vss   xmg   xpg   outp  outm  vcmg  ibota ota

* transconductor input load, drains on the supply
XGM     vdd   vss   outp  outm  vdd   vdd   ibgm  gm

* array output capacitance, MIM stand-in
XDP     xp    vss   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XDM     xm    vss   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* DC path of the modulator loop and input common mode
Rfp     outp  xp    1G
Rfm     outm  xm    1G
Rcp     xp    vcm   10Meg
Rcm     xm    vcm   10Meg

* differential break at the amplifier inputs
Lbp     xp    xpg   {dm > 0.5 ? 100 : 1e-9}
Lbm     xm    xmg   {dm > 0.5 ? 100 : 1e-9}
Cip     xpg   injp  {dm > 0.5 ? 1e-6 : 1e-18}
Cim     xmg   injm  {dm > 0.5 ? 1e-6 : 1e-18}
Vip     injp  vss   dc 0 ac {dm > 0.5 ? 0.5 : 0}
Vim     injm  vss   dc 0 ac {dm > 0.5 ? 0.5 : 0} 180

* CMFB break at the pair inputs. The sense node (reached by its hierarchical
* name) and the reference pin are forced through large capacitors. The
* returned error is the mean of the outputs, which the sense divider would
* deliver unloaded, less what the idle bank units put on VCM.
Lbc     vcm   vcmg  {dm > 0.5 ? 1e-9 : 100}
Ccr     vcmg  vss   {dm > 0.5 ? 1e-18 : 1e-6}
Ccm     xamp.vs  injc  {dm > 0.5 ? 1e-18 : 1e-6}
Vcm     injc  vss   dc 0 ac {dm > 0.5 ? 0 : 1}
.ends fixture

* ============================================================================
* Both ranges, both loops
* ============================================================================
Vlow    low   0     0
Vhigh   high  0     {vdd}
XD0     vdd   0     low   fixture dm=1
XC0     vdd   0     low   fixture dm=0
XD1     vdd   0     high  fixture dm=1
XC1     vdd   0     high  fixture dm=0

.control
save v(xd0.xp) v(xd0.xm) v(xd0.xpg) v(xd0.xmg) v(xd0.outp) v(xd0.outm)
+    v(xd1.xp) v(xd1.xm) v(xd1.xpg) v(xd1.xmg) v(xd1.outp) v(xd1.outm)
+    v(xc0.outp) v(xc0.outm) v(xc0.xamp.vs) v(xc0.vcm) v(xc0.vcmg)
+    v(xc1.outp) v(xc1.outm) v(xc1.xamp.vs) v(xc1.vcm) v(xc1.vcmg)
ac dec 50 10 2e8

* range 0
let ldm = -(v(xd0.xp) - v(xd0.xm)) / (v(xd0.xpg) - v(xd0.xmg))
let adm = (v(xd0.outp) - v(xd0.outm)) / (v(xd0.xmg) - v(xd0.xpg))
let lcm = -(0.5 * (v(xc0.outp) + v(xc0.outm)) - v(xc0.vcm)) / (v(xc0.xamp.vs) - v(xc0.vcmg))
let ldm_db = db(ldm)
let ldm_deg = 180 / pi * cph(ldm)
let lcm_db = db(lcm)
let lcm_deg = 180 / pi * cph(lcm)
let adm_db = db(adm)
meas ac fdm when ldm_db = 0 fall = 1
meas ac pdm find ldm_deg at = fdm
meas ac fcm when lcm_db = 0 fall = 1
meas ac pcm find lcm_deg at = fcm
meas ac gdc find adm_db at = 10
let pm = 180 + pdm
let cm_pm = 180 + pcm
let ugf = fdm / 1e6
let cm_ugf = fcm / 1e6
echo pm_deg = $&pm
echo cm_pm_deg = $&cm_pm
echo ugf_mhz = $&ugf
echo dc_gain_db = $&gdc
echo cm_ugf_mhz = $&cm_ugf

* range 1
let ldm = -(v(xd1.xp) - v(xd1.xm)) / (v(xd1.xpg) - v(xd1.xmg))
let adm = (v(xd1.outp) - v(xd1.outm)) / (v(xd1.xmg) - v(xd1.xpg))
let lcm = -(0.5 * (v(xc1.outp) + v(xc1.outm)) - v(xc1.vcm)) / (v(xc1.xamp.vs) - v(xc1.vcmg))
let ldm_db = db(ldm)
let ldm_deg = 180 / pi * cph(ldm)
let lcm_db = db(lcm)
let lcm_deg = 180 / pi * cph(lcm)
let adm_db = db(adm)
meas ac fdm when ldm_db = 0 fall = 1
meas ac pdm find ldm_deg at = fdm
meas ac fcm when lcm_db = 0 fall = 1
meas ac pcm find lcm_deg at = fcm
meas ac gdc find adm_db at = 10
let pm = 180 + pdm
let cm_pm = 180 + pcm
let ugf = fdm / 1e6
let cm_ugf = fcm / 1e6
echo pm_deg = $&pm
echo cm_pm_deg = $&cm_pm
echo ugf_mhz = $&ugf
echo dc_gain_db = $&gdc
echo cm_ugf_mhz = $&cm_ugf
.endc

.end
