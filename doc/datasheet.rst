====================
meeqsense datasheet
====================

1. Description
==============

meeqsense converts the battery current of a fuel gauge, as the differential
current Id = I(INP) - I(INM) from the charger's sense mirror, into a
three-level code at 5 MHz. It is a second-order continuous-time current-mode
delta-sigma modulator on SKY130. The first integrator is a capacitor around
a fully differential two-stage Miller OTA. The second is the phase of two
ring ICOs, each read by a frequency-to-digital converter of two kit
flip-flops and an XOR gate. The feedback DAC is an array of keyed cascode
mirrors that also sources an input offset current of three times the range,
so that every current in the loop keeps one direction.

The mean code is Id / (2 IFS), with IFS = 2.5 uA or 10 uA chosen by RANGE,
so full scale is a mean code of +/-0.5. Coulombs are counted by summing the
code. Offset and the match of the positive and negative paths therefore set
the accuracy, and the array is built for matching.

2. Pins
=======

The top cell is ``meeqsense`` (``spice/meeqsense.spice``). Its pins are listed
below.

======  =========  ==========================================================
Pin     Direction  Function
======  =========  ==========================================================
VDD     supply     1.62 to 1.98 V
VSS     supply     ground
INP     analog in  Input current, at the integrator's virtual ground (XP)
INM     analog in  Input current, at the integrator's virtual ground (XM)
IREF    analog in  2.5 uA reference current, sunk by the channel
CLK     in         5 MHz clock; rising edges sample the ICOs
RST_N   in         Low resets the flip-flops and shorts the integrator
RANGE   in         0 selects +/-2.5 uA, 1 selects +/-10 uA
D1, D0  out        Code in two's complement: 01 is +1, 00 is 0, 11 is -1
======  =========  ==========================================================

3. Blocks
=========

Each block is one SPICE subcircuit in ``spice/``. The leaves are listed in
``signoff/meeqsense.toml``; ``integrator`` and ``meeqsense`` are upper levels
included by the benches.

3.1 Bias (``bias``)
-------------------

IREF enters an NMOS diode and is mirrored into seven cascoded PMOS sources
(OTA, transconductor, input common-mode loop, both ICOs, the array's NMOS
reference and its NMOS cascode bias) and two cascoded NMOS sinks (the array's
PMOS reference and its PMOS cascode bias), each of 2.5 uA. The PMOS master is
a wide-swing cascode. No bias depends on itself, so there is no zero-current
state and no start-up circuit. VCM is a 200 kOhm plus 200 kOhm high_po
divider, decoupled by 59 pF of lvt MOS capacitance so that it holds against
the idle integrating capacitors.

3.2 Integrator (``integrator``, ``ota``)
----------------------------------------

The OTA's first stage is an lvt NMOS pair (10 uA tail) with diode and
cross-coupled PMOS loads in the ratio 8:7. The second stage is a PMOS common
source of about 70 uA a side. The output common mode is sensed by two 1 MOhm
poly resistors and compared with VCM by an lvt NMOS pair, whose current sets
the second-stage sinks. Compensation is 4 pF with a 6.7 kOhm nulling resistor
a side. All PMOS devices are lvt, because the kit's regular PMOS needs 1.2 to
1.35 V of Vsg at these current densities.

Cint is four 10 pF MIM units a side, with the bottom plates on the OTA
outputs. In the +/-10 uA range three of them are switched in at their
virtual-ground plate by transmission gates. In the +/-2.5 uA range those
plates are held at VCM, so one code unit is 0.05 V a side in both ranges.
RST_N shorts each capacitor in use.

3.3 Array (``dac_array``) and input common-mode loop (``icmfb``)
-----------------------------------------------------------------

The array holds six PMOS offset units (three a side), four NMOS base units
and the steered NMOS units A and B. Every unit is four cascoded sub-units of
2.5 uA that are always biased. Sub-unit 1 always feeds the unit output, and
sub-units 2 to 4 share one pair of range switches that send them to the
output in the +/-10 uA range and to a dump node shared by the parked PMOS and
NMOS sub-units otherwise. The array therefore draws one current in both
ranges, and a RANGE change moves no gate charge. The table gives the device
sizes.

========================  ====================  ===================================
Device                    Size (W/L, um)        Reason
========================  ====================  ===================================
PMOS sub-unit             pfet_01v8 20/15       300 um2, three times the matching area
NMOS sub-unit             nfet_01v8 8/20        160 um2; NREF is outside the loop
PMOS cascode, switches    pfet_01v8_lvt         the regular PMOS has no headroom
NMOS switches and keys    nfet_01v8_lvt         gate drive with 0.8 V on the source
========================  ====================  ===================================

Units A and B are keyed by complementary full-swing keys. A code of +1
sinks both from XP and -1 both from XM. A zero sends one to each side, and
the toggle flip-flop in ``keys`` alternates which, so their mismatch is
shaped. The total sink never changes, so the common mode is constant.

The input common-mode loop compares XP and XM with VCM in two degenerated
NMOS lvt pairs (120 kOhm of poly each, about 14 uS in all) and steers the
current taken from the PMOS reference, so that all offset units move
together and their ratios are kept. Its range is +/-35% of the offset
current. The loop is proportional, so a single-ended full-scale input moves
the input common mode by about 120 mV.

3.4 Quantizer path (``gm``, ``mirror``, ``ico``)
------------------------------------------------

The transconductor is an lvt NMOS pair with about 20 kOhm of poly between its
sources. Each output has one fixed sink unit of 1.25 uA and each half tail
three, so I0 is 5 uA and each output stays between 0.25 I0 and 1.75 I0
whatever the input. This clamp keeps the ICOs below half the clock. The
differential Gm is about 42 uS. Each output is copied into its ICO by a
self-biased lvt PMOS cascode mirror.

Each ICO is a five-stage inverter ring hung from VDD and fed at its lower
rail by a copy of the control current. The ring draws exactly that current,
so its swing (about 1.2 V) is set by its own devices and not by the supply.
Each stage node carries an NMOS capacitor to the rail and one of half the
area to VSS, whose voltage dependences cancel. A level shifter biased from
the ICO's bias pin and a local inverter give a full-swing output.

3.5 Converters and keys (``fdc``, ``keys``)
-------------------------------------------

Each converter squares its ICO's output with a kit inverter, samples it with
a ``sky130_fd_sc_hd__dfrtp_1`` and keeps the previous sample in a second one.
Their XOR is 1 when the ICO changed state since the last edge. ``keys``
decodes D0 = OUTP xor OUTM and D1 = (not OUTP) and OUTM, keeps the toggle
flip-flop of the A and B rotation, selects the keys with kit multiplexers and
drives them with equal buffers on both phases.

3.6 Array layout (``layout/dac_array.tcl``)
--------------------------------------------

The array is drawn by a Magic Tcl script from the PDK's device generators,
one generated device for every sub-unit, and measures 184 um by 280 um. The
PMOS block (top) is a grid of 9 by 6 tiles in one n-well with an n-tap guard
ring, and the NMOS block (bottom) a grid of 7 by 7 tiles in a p-tap guard
ring. In each block the outer ring of tiles is dummies with gate, source and
drain on their rail. Each active tile holds a mirror sub-unit with its
cascode beside it. The range switches, keys, cascode bias diodes and the
kit's range inverter are placed in a column east of the two blocks, where
twelve vertical metal2 straps collect the unit nodes.

The table gives the tile pattern, bottom row first, without the dummy ring.
A star marks sub-unit 1, which feeds its output in both ranges.

=====  =====================================================
Block  Rows of active tiles
=====  =====================================================
PMOS   pp1 pm1 pp2 pr pm2 pp3 pm3
       pm3 pp2 pm1* pr pp1* pm2 pp3
       pp3 pm2 pp1 pr pm1 pp2* pm3*
       pm3 pp3* pm2* pr pp2 pm1 pp1
NMOS   np1 nm1 na* np2 nm2
       np2 nm1 nb* np1* nm2*
       nb na nr na nb
       nm2 np1 nb nm1* np2*
       nm2 np2 na nm1 np1
=====  =====================================================

Every unit is two pairs of sub-units mirrored through the centre of its
block, so each unit, both references included, has its centroid at the
block centre. The starred sub-units of the XP side share a centroid with
those of the XM side, so the +/-2.5 uA range is centred as well. Units A and
B have their starred sub-units side by side, and their mismatch is shaped by
the rotation in any case. A common centroid cancels linear gradients of
oxide thickness and doping, which the PDK's mismatch model does not contain,
so its worth does not show in the offset figure of section 5.

XP and XM each have a full-width metal3 track over every row of mirrors, and
every cascode drain drops on metal2 to the bottom of the track band, so every
drop has the same length whichever track it lands on. In the extraction, XP
and XM carry 406.1 fF each and couple to each other by 20.2 fF. The key nodes
``unit_a`` and ``unit_b``, which switch every clock, run on the outer tracks
and couple to XP and XM by 3 to 4.5 fF.

.. image:: dac_array.png
   :width: 60%

The picture is drawn from the built GDS by ``layout/plot.py``.

4. Simulation settings
======================

The channel decks (``benches/dc.sp``, ``benches/power.sp``) run with
``reltol=3e-3``, the KLU solver and device bypass off, and mark the
simulator's time with breakpoints just after each rising clock edge. Section
1 of the design notes gives the reasons.

The tolerance was checked against ``reltol=1e-3`` at two points and two
corners, on the schematic with its estimated wire loads and the default
solver, each point one ``signoff sim ... dc --schematic`` run of a copy of
the project with only the tolerance changed. The table lists ``err_pct`` in
% FS.

=========  =====  =====  ===============  ===============  ==========
Corner     frac   RANGE  reltol=3e-3      reltol=1e-3      Difference
=========  =====  =====  ===============  ===============  ==========
typical    +0.6   0      -0.03            -0.09            0.05
typical    -0.6   0      0.36             1.23             0.87
fast_hot   +0.6   0      -0.62            -0.53            0.09
fast_hot   -0.6   0      0.76             0.68             0.08
=========  =====  =====  ===============  ===============  ==========

Three points agree within 0.09% FS. At typical and -60% FS, runs that differ
only in rounding scatter from 0.18% to 1.23% FS (0.39% FS at
``reltol=5e-4``), so the difference there lies within the scatter of the
figure itself (design notes, section 1.7) and not in the tolerance.
``xcm_mv`` agreed to 0.001 mV at every point.

5. Results
==========

Every figure in this section comes from the schematic. The run that made it
is named with each table. "CI run" is ``signoff run signoff/meeqsense.toml``
on a clean clone of the project on 2026-12-21, as ``.ci/run`` calls it.

5.1 DC transfer
---------------

The table lists the ``dc`` figures of the CI run. The channel starts from
reset, runs 40 cycles, and averages 400 counted cycles with the triangular
window. ``err_pct`` is 100 (2 mean - frac); the locked limits are +/-2% FS at
typical and +/-4% FS at every corner. ``swing_v`` is the peak integrator
swing a side, against +/-0.35 V of OTA swing, and ``fico_max_mhz`` the
highest ICO frequency seen.

=========  =====  =====  =========  ==================  =========  ==============
Corner     frac   RANGE  mean code  err_pct (% FS)      swing_v    fico_max_mhz
=========  =====  =====  =========  ==================  =========  ==============
typical    +0.6   0      0.30055     0.11               0.119      1.80
typical    -0.6   0      -0.29786    0.43               0.130      1.80
typical    +0.6   1      0.29876    -0.25               0.139      1.78
typical    -0.6   1      -0.29861    0.28               0.133      1.76
typical    0      0      0.00124     0.25               0.071      1.42
typical    0      1      0.00022     0.04               0.059      1.44
slow_cold  +0.6   0      0.30134     0.27               0.117      1.64
slow_cold  -0.6   0      -0.30246   -0.49               0.120      1.62
slow_cold  +0.6   1      0.30124     0.25               0.132      1.64
slow_cold  -0.6   1      -0.30219   -0.44               0.155      1.65
fast_hot   +0.6   0      0.29716    -0.57               0.140      1.91
fast_hot   -0.6   0      -0.29587    0.83               0.130      1.87
fast_hot   +0.6   1      0.29707    -0.59               0.150      1.88
fast_hot   -0.6   1      -0.29657    0.69               0.159      1.86
=========  =====  =====  =========  ==================  =========  ==============

The rows at zero input are run for the model's agreement row, which waits
for the model. The simulator settings of section 4 were checked against one
run at the default tolerance without bypass (typical, +60% FS, +/-2.5 uA
range, ``signoff sim`` with ``reltol=1e-3``): ``err_pct`` was -0.01% there
and 0.11% with the settings in use.

5.2 Block rows
--------------

The locked rows on the blocks, from the CI run, are listed below with their
worst value over the three corners (and both ranges where the row has them).

==================================  ===============  ==================  ==========================
Row                                 Limit            Result              Bench
==================================  ===============  ==================  ==========================
Supply power, +/-10 uA range        at most 1 mW     0.54 mW (typical)   ``power``
Offset sigma, +/-2.5 uA range       at most 2% FS    0.84% FS            ``offset``, 30 samples
Ratio of the full scales            3.94 to 4.06     3.9999 to 4.0000    ``ratio``
OTA differential phase margin       at least 55 deg  70.3 deg            ``ota_loop``
OTA output CM phase margin          at least 45 deg  109.7 deg           ``ota_loop``
Input CM loop phase margin          at least 45 deg  61.2 deg            ``icm_loop``
Highest ICO frequency               at most 2.5 MHz  2.05 MHz            ``ico_span``
ICO start-up                        at most 2        0.68 periods        ``ico_start``
==================================  ===============  ==================  ==========================

The offset also meets the 1% FS stretch row. ``ota_loop`` loads XP and XM
with a 1 pF MIM capacitor a side in place of the array, whose own output
capacitance is 0.14 pF (+/-2.5 uA range) to 0.26 pF.

5.3 Quantizer path
------------------

The table gives the ICO centre frequency, the gain d(fP - fM)/dVd of the path
from the integrator outputs, and the loop coefficient g from that gain with
Cint moved by the kit's MIM corner. It comes from ``ico_span`` and
``ico_start`` under ``signoff sim`` at each condition; the CI run repeated
f0, fmax and the start figure at the three corners and at both crossings
with the same values.

===============================  =======  ===========  =====  ========  =============
Condition                        f0 MHz   Gain MHz/V   g      fmax MHz  start periods
===============================  =======  ===========  =====  ========  =============
typical (tt, 1.80 V, 27 C)       1.242    8.23         0.33   1.948     -0.41
slow_cold (ss, 1.62 V, -40 C)    1.171    8.41         0.30   1.857      0.68
fast_hot (ff, 1.98 V, 85 C)      1.335    8.25         0.37   2.046     -0.29
fast_hot at 1.62 V               1.297    8.12         0.36   1.999     -0.35
slow_cold at 1.98 V              1.184    8.41         0.30   1.889      0.43
===============================  =======  ===========  =====  ========  =============

5.4 RANGE change while running
------------------------------

``make range_toggle`` (``signoff sim`` at typical) runs the channel three
times with a 2 uA input: in the +/-2.5 uA range, in the +/-10 uA range, and
with RANGE raised 5 ns after clock edge 200. Each counted code stands for
2 IFS over one period. The charge counted less the charge that flowed was
-2 pC, 0 pC and +1 pC, against a total of 160 pC. One code is 1 pC in the
+/-2.5 uA range, and the loop's own state holds a few codes at any time, so
the toggled run lies within the spread of the fixed ones.

5.5 Simulation time
-------------------

The CI run took 1087 s on this machine's 8 cores. Its 18 channel runs took
249 to 454 s each, eight at a time on one thread each. One channel run alone on the
idle machine (typical, +60% FS, +/-2.5 uA range, ``signoff sim``) took 374 s,
of which ngspice took 371 s. That is above the plan's 6 minutes, and it
stands in ``signoff/pending``. Run times on this machine varied by up to 40%
between identical runs.
