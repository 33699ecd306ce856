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
so that every current in the loop keeps one direction. The offset and base
units of the array are chopped: CHOP swaps each pair between the two inputs
every 25 clocks, so their mismatch averages out of every decimated word.

The mean code is Id / (2 IFS), with IFS = 2.5 uA or 10 uA chosen by RANGE,
so full scale is a mean code of +/-0.5. Coulombs are counted by summing the
code. Offset and the match of the positive and negative paths therefore set
the accuracy, and the array is built for matching.

A sinc3 decimator by 250 in SystemVerilog turns the code into a 25-bit word
at 20 kHz, and the same digital top generates CHOP from the decimator's
count (section 3.8). A real-number SystemVerilog model of the modulator,
built from block simulations at each corner, gives the records that are too
long for the transistors, such as the SNDR, and is held to the transistors'
mean code (section 3.7).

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
IREF    analog in  2.5 uA reference current, sunk by the array's NMOS
                   reference diode
CLK     in         5 MHz clock; rising edges sample the ICOs
RST_N   in         Low resets the flip-flops and shorts the integrator
RANGE   in         0 selects +/-2.5 uA, 1 selects +/-10 uA
CHOP    in         Swaps the offset and base unit pairs between XP and XM;
                   driven by the digital top, low holds the unchopped mode
D1, D0  out        Code in two's complement: 01 is +1, 00 is 0, 11 is -1
======  =========  ==========================================================

3. Blocks
=========

Each block is one SPICE subcircuit in ``spice/``. The leaves are listed in
``signoff/meeqsense.toml``; ``integrator`` and ``meeqsense`` are upper levels
included by the benches.

3.1 Bias (``bias``)
-------------------

IREF enters the array's NMOS reference diode directly (section 3.3), so the
full scale is set by one mirror stage. The bias block takes its own 2.5 uA
from an uncascoded sub-unit of the array into its PMOS master, a wide-swing
cascode, and mirrors it into six cascoded PMOS sources (OTA, transconductor,
input common-mode loop, both ICOs and the array's NMOS cascode bias) and, by
an uncascoded PMOS copy and an NMOS diode, into two cascoded NMOS sinks (the
array's PMOS reference and its PMOS cascode bias), each of 2.5 uA. No copy
that feeds a master or a cascode stack is cascoded, and the array's feed
conducts while NCASB is still low, so there is no zero-current state and no
start-up circuit (``startup``, section 5.2). VCM is a 50 kOhm plus 50 kOhm
high_po divider, decoupled by 59 pF of lvt MOS capacitance so that it holds
against the idle integrating capacitors.

3.2 Integrator (``integrator``, ``ota``)
----------------------------------------

The OTA's first stage is an lvt NMOS pair (10 uA tail, W/L = 48/2.5) with
diode and cross-coupled PMOS loads in the ratio 8:7 (L = 4). The loads are
long because their threshold mismatch, referred to the input through their
transconductance, had set most of the input offset. The input offset sigma
is 0.76 mV (``ota_offset``, 30 samples at typical), against 2.94 mV with the
earlier 20/1 pair and 0.75 um loads. The second stage is a PMOS common
source of about 85 uA a side, 1 um long so that its gate keeps the second
pole high, and the DC gain is about 60 dB. The output common mode is sensed by two 1 MOhm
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
and the steered NMOS units A and B, with the PMOS reference (one unit as a
diode), the NMOS reference (one sub-unit as a diode, fed by IREF) and the
bias block's feed (one uncascoded NMOS sub-unit). Every unit is four
cascoded sub-units of 2.5 uA that are always biased. In each offset and base
unit, sub-unit 1 feeds an input node in both ranges through a swap pair, and
sub-units 2 to 4 share one steering stage of three switches (own side,
other side, dump), so every sub-unit has exactly one switch in series. In
the +/-2.5 uA range sub-units 2 to 4 go to a dump node shared by the parked
PMOS and NMOS sub-units. The array therefore draws one current in both
ranges, and a RANGE change moves no gate charge. Six kit cells decode RANGE
and CHOP into the switch gates. The table lists where each unit goes.

=====================  =========  =========  ===========================
Unit                   CHOP low   CHOP high  Sub-units 2 to 4, RANGE low
=====================  =========  =========  ===========================
PP1, PP2, PP3 (PMOS)   XP         XM         dump
PM1, PM2, PM3 (PMOS)   XM         XP         dump
NP1, NP2 (NMOS)        XP         XM         dump
NM1, NM2 (NMOS)        XM         XP         dump
A, B (NMOS)            keyed      keyed      dump
=====================  =========  =========  ===========================

Pair k of each kind (PPk with PMk, NPk with NMk) changes sides together.
Their nominal currents are equal, so a chop moves neither the signal nor the
common mode, while their mismatch, and their flicker noise, turn into a
square wave at 100 kHz that the decimator's nulls remove. The table gives
the device sizes.

========================  ====================  ===================================
Device                    Size (W/L, um)        Reason
========================  ====================  ===================================
PMOS sub-unit             pfet_01v8 20/15       300 um2, three times the matching area
NMOS sub-unit             nfet_01v8 8/20        160 um2; NREF is outside the loop
PMOS cascode, switches    pfet_01v8_lvt         the regular PMOS has no headroom
NMOS switches and keys    nfet_01v8_lvt         gate drive with 0.8 V on the source
Switches                  4/0.35 PMOS, 2/0.15   25 mV (PMOS) and 12 mV (NMOS) at
                          NMOS                  2.5 uA and 1.62 V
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
the ICO's bias pin and a local inverter give a full-swing output. The
shifter's pull-down carries 10 uA, four times the bias, so that the output
edge into the converter stays short at every corner.

3.5 Converters and keys (``fdc``, ``keys``)
-------------------------------------------

Each converter squares its ICO's output with a kit inverter, samples it with
a ``sky130_fd_sc_hd__dfrtp_1`` and keeps the previous sample in a second one.
Their XOR is 1 when the ICO changed state since the last edge. ``keys``
decodes D0 = OUTP xor OUTM and D1 = (not OUTP) and OUTM, keeps the toggle
flip-flop of the A and B rotation and selects the keys with kit
multiplexers. D1, D0 and the four keys are then registered by six identical
``sky130_fd_sc_hd__dfrbp_2`` flip-flops on the same clock. The DAC and the
count therefore change together, within about a nanosecond of the rising
edge, and a sampler that resolves late changes only the code of the next
edge. The keys are taken from Q_N, so reset turns all four keys on and
units A and B each split between XP and XM. The register adds one clock of
delay in the loop (section 5.3).

3.6 Array layout (``layout/dac_array.tcl``)
--------------------------------------------

The array is drawn by a Magic Tcl script from the PDK's device generators,
one generated device for every sub-unit, and measures about 200 um by
301 um. The PMOS block (top) is a grid of 9 by 6 tiles in one n-well with an
n-tap guard ring, and the NMOS block (bottom) a grid of 7 by 7 tiles in a
p-tap guard ring. In each block the outer ring of tiles is dummies with
gate, source and drain on their rail. Each active tile holds a mirror
sub-unit with its cascode beside it, and its cascode drain drops on metal2
to the metal3 track of its node. The reference gates PREF and NREF run over
every row, and the track of every steered node only over the rows that hold
its tiles, from its westmost tile to its strap, with its strap only as long
as its vias ask (section 5.7 gives the reason). The bias
block's feed sub-unit takes the middle tile of the NMOS block's bottom dummy
row, on the block's axis, with its drain straight to the IBIAS pin. The
steering switches, keys, cascode bias diodes and the six decode cells are
placed in a column east of the two blocks, where 16 vertical metal2 straps a
block collect the unit nodes and 13 more carry the gate lines. Tap strips
west of the switch column keep every switch within 15 um of a tap.

The table gives the tile pattern, bottom row first, without the dummy ring.
A star marks sub-unit 1, which feeds an input node in both ranges.

=====  =====================================================
Block  Rows of active tiles
=====  =====================================================
PMOS   pp1 pm1 pp2 pr pm2 pp3 pm3
       pm3 pp2 pm1* pr pp1* pm2 pp3
       pp3 pm2 pp1 pr pm1 pp2* pm3*
       pm3 pp3* pm2* pr pp2 pm1 pp1
NMOS   np1 nm1 na np2 nm2
       np2 nm1 nb* np1* nm2*
       nb na nr na nb
       nm2 np1 nb nm1* np2*
       nm2 np2 na* nm1 np1
=====  =====================================================

Every unit is two pairs of sub-units mirrored through the centre of its
block, so each unit, both references included, has its centroid at the
block centre. The starred sub-units of the XP side share a centroid with
those of the XM side, so the +/-2.5 uA range is centred as well. Unit A has
its starred sub-unit in the top row, next to its key stage over the block,
and unit B in the second row, near its stage under the block; their
mismatch is shaped by the rotation in any case. A common centroid cancels linear gradients of
oxide thickness and doping, which the PDK's mismatch model does not contain,
so its worth does not show in the offset figure of section 5.

Every cascode drain drops on metal2 to the bottom of the track band, so every
drop has the same length whichever track it lands on. No cascode drains to
XP or XM any more, so those two run only in the switch column and carry
114.1 fF and 111.9 fF of wiring in the extraction (against 406 fF before the
chop switches), with 39.6 fF between them. The key nodes ``unit_a`` and
``unit_b``, which switch every clock, carry 24.2 and 25.2 fF of wiring
(173.5 and 164.3 fF when every track ran over every row) and couple to XP
and XM by 2.6 to 3.1 fF, and CHOP and its inverse by 0.7 to 0.8 fF each, in
opposite senses. The other steered nodes carry 23 to 80 fF (164 to 221 fF
before).

.. image:: dac_array.png
   :width: 60%

The picture is drawn from the built GDS by ``layout/plot.py``.

3.7 Real-number model (``model/meeqsense_model.sv``)
----------------------------------------------------

The model is a SystemVerilog module with the channel's pins (``clk``,
``rst_n``, ``range_sel``, ``chop``, the input currents ``i_inp`` and
``i_inm`` as reals, ``d1``, ``d0``). Every figure it takes comes from a block
simulation of the same corner, run by the bench itself through the corner's
models and the run's own netlists. The model is never fitted to a channel
run. Its parameters are written to a plain text file in the run folder
(``model.params``), and ``model/nominal.params`` holds those of the typical
corner for the logic bench (``make model_nominal``).

Each clock period is solved in five steps with the array currents and the
input held. The table lists the parts of the model and where each figure
comes from.

=====================  ===================================================  ===============================
Part                   Model                                                Source (deck)
=====================  ===================================================  ===============================
Integrator             Cint a side, Id - I(array) integrated, the bank's    ``model/dac_currents.sp``, AC at 10 kHz
                       series resistance Rs (mostly the range switches)     (Cint) and 1 MHz (Rs, Cx)
                       and the capacitance Cx of each input node besides
                       Cint
OTA                    Single pole, DC gain A0 and loop unity-gain          ``benches/ota_loop.sp`` with 2 pF of
                       frequency ft, solved exactly for a current ramp      sense-mirror output added a side
                       and aimed at the ideal integral plus the drop on Rs
Transconductor         Control current of each ring against intp - intm,    ``model/ico_curve.sp``, 15 levels
and mirrors            a table that holds the clamp                         from -0.5 to +0.5 V
Rings                  Phase in half-periods, advanced by the ring's        ``model/ico_curve.sp``, frequency
                       frequency against its control current (a table)      and mean current per level
Converters             1 when the ring's level at a rising edge differs     none (logic)
                       from that at the edge before
Decode and keys        D0 = OUTP xor OUTM, D1 = (not OUTP) and OUTM, T      none (logic)
                       toggled after every zero, A on XP while T is low,
                       all registered one edge later
Array                  Net currents into XP and XM in the four key          ``model/dac_currents.sp``, eight
                       states and both CHOP levels, offset and mismatch     operating points
                       included; CHOP read at the falling clock edge
Noise                  White Id noise of the in-band density, seeded        ``model/noise.sp``, ``.noise``
=====================  ===================================================  ===============================

The array decks feed the array, the input common-mode loop and the
transconductor from the bias block and IREF, as the top level does, and hold
XP and XM at VCM. Like the channel deck, the array deck and the model's copy
of ``ota_loop`` load XP and XM with 2 pF each for the sense-mirror outputs,
because the loop's unity-gain frequency falls with the capacitance of its
input nodes (2.69 MHz with it against 3.08 MHz without, at typical in the
+/-2.5 uA range, from the model parameters of commits ed443e3 and
791de69). Noise is an estimate from ``.noise``, because ngspice has no
periodic noise analysis and its devices are silent in transient. The
analysis holds the array at a code of zero, keeps the integrator at its
operating point with 1e11 H across Cint, and refers the noise of the array,
bias, input common-mode loop, OTA, transconductor and mirrors to Id. Its
total from 5 Hz to 10 kHz is injected as white noise of the same in-band
power, one Gaussian sample a clock from a named seed.

The model leaves out the following, each of which the transistor runs
contain: charge injection and the edges of the keys and of the range
switches, the delay of the register and keys within the clock period,
the input common-mode loop (the model takes its differential effect only,
which is zero without mismatch), the leakage and output resistance of the
array at the virtual ground, the OTA's slewing and its second pole,
metastability of the converters, flicker noise as a spectrum (only its
in-band power), the rings' phase noise, and supply and substrate coupling.

The first integrator passes part of each code's charge to Cint one cycle late,
because the charge waits on the capacitance of XP and XM while the OTA
settles, and the late part acts as added loop delay. ``dc`` fits
du(k) = a x(k) + b x(k-1) by least squares, with u(k) the charge across Cint
at rising edge k in codes (the voltage across the bank over the code step),
x(k) = frac/2 - y(k), and y(k) the code that the keys hold from edge k to
edge k + 1. It prints b as ``lag_b`` for the transistors, over the 399 counted
cycles that follow a counted one, and as ``model_lag_b`` for the model, over
its 20 000 cycles after settling. No row judges either, and section 5.1
gives both at every point of the CI run at commit 51577f2. The table gives
a and b of ``dc`` runs of a copy of commit 866bb0d carrying the model of
commit ed443e3, with 40 settling cycles (``signoff sim
signoff/meeqsense.toml dc``, one run a point), with a read from each run's
tables by the same fit.

=========  =====  =====  ===========  ===========  =====  ======
Corner     Input  RANGE  Transistors  Transistors  Model  Model
           % FS          a            b            a      b
=========  =====  =====  ===========  ===========  =====  ======
typical      +60  0      0.933        +0.076       0.931  +0.063
typical        0  0      0.931        +0.077       0.932  +0.064
typical      -60  0      0.933        +0.077       0.931  +0.063
slow_cold    +60  0      0.941        +0.062       0.946  +0.052
fast_hot     +60  0      0.922        +0.088       0.922  +0.071
typical      +60  1      0.986        +0.013       0.994  +0.006
typical        0  1      0.986        +0.014       0.994  +0.006
typical      -60  1      0.986        +0.014       0.994  +0.006
slow_cold    -60  1      1.014        -0.014       1.030  -0.030
fast_hot     -60  1      0.980        +0.020       0.987  +0.013
=========  =====  =====  ===========  ===========  =====  ======

In the +/-2.5 uA range a + b is 1.00 to 1.01, so no charge is lost, and 6 to
9% of a code's charge reaches Cint one cycle late. The part of du(k) that x(k)
leaves unexplained follows the change of XP - XM over the cycle with a
correlation of -0.9991 to -0.9999, as 3.45 to 3.60 pF a side would hold it. A
copy of the channel deck with 0 V sources in the array's outputs (typical,
+60% FS, commit 866bb0d) splits the 3.50 pF of that point into 2.00 pF of
sense-mirror output, 0.72 pF of integrator input, input common-mode loop and
wire, and 0.79 pF at the array's outputs. Most of the array's share follows
the code step rather than the node voltage, because the steered units settle
after each key edge. The array deck's AC run gives Cx = 3.11 pF at typical, of
which 0.67 pF is the integrator's own input node, and with the charge on
3.11 pF added back to the state, b falls to 0.007 or 0.008. In the +/-10 uA
range the 40 pF of Cint leaves the input nodes a smaller share and the loop
settles faster. There the drop on the range switches (Rs of 28 Ohm at
fast_hot, 41 Ohm at typical and 175 Ohm at slow_cold) reads as charge that
came early, so b lies between -0.014 and +0.020.

Before the model held Cx and Rs (commit 791de69), it put no charge on the
input nodes, and its b was zero by construction. Its b now lies 0.007 to 0.018
below the transistors', because its OTA is a single pole and lags less. The
OTA output intp - intm, fitted in the same way, gives b of 0.267 for the model
against 0.298 for the transistors at typical, +60% FS, +/-2.5 uA. The change
left the model's mean code the same to four digits at the six typical points:
``agree_pct`` is -0.03 to +0.11% FS with the model of commit ed443e3, the
same with that of commit 791de69 at +60% FS in the +/-2.5 uA range, and the
same at the other five points from the model alone rebuilt with the earlier
parameters. ``sndr`` at slow_cold in the +/-2.5 uA range gave 66.811 dB
with the model of commit 791de69 and 66.825 dB with that of commit
ed443e3, each on a copy of commit 866bb0d.

3.8 Digital top (``rtl/meeqsense_logic.sv``)
--------------------------------------------

The digital top holds the decimator (``rtl/sinc3_decimator.sv``) and the chop
generator (``rtl/chop_generator.sv``). The decimator is a sinc3 filter by 250 in synthesisable SystemVerilog, built
as three integrators at the clock rate and three combs at the output rate. It
takes D1 and D0 on the rising edge of the channel's clock and gives a 25-bit
signed word at 20 kHz. One code unit of mean gives 250^3 = 15 625 000 LSB, so
full scale (a mean code of 0.5) is 7 812 500 LSB and the word holds every
mean code up to 1.07 in size, more than any code stream reaches. The sums wrap
modulo 2^25, and the combs undo the wrap. The chop generator is one
register that toggles when the decimator's count (0 to 249) reaches 24, 49,
..., 249, so CHOP has a period of 50 clocks and every word spans five whole
chop periods at the same phase. The top's ports are listed below.

======  =========  =====  =========================================================
Port    Direction  Width  Function
======  =========  =====  =========================================================
clk     in         1      Channel clock, 5 MHz, rising edge
rst_n   in         1      Low clears every register, asynchronously
d1      in         1      Channel pin D1; a high level is a code of -1
d0      in         1      Channel pin D0; high with D1 low is a code of +1
word    out        25     Filtered code, signed, 250^3 LSB a code unit
valid   out        1      High for one clock when a new word is out
chop    out        1      Channel pin CHOP; low out of reset
======  =========  =====  =========================================================

The timing is fixed by the register chain. Count as edge 0 the first rising
edge after rst_n rises, which takes code x[0]. Word m (m = 1, 2, ...) and a
high valid are registered at edge 250 m - 1, so a host register on the same
clock takes them at edge 250 m. Word m equals the sum over k of
h[k] x[250 m - 4 - k], where h is the 748-tap sinc3 kernel (three rectangles
of 250 convolved) and x is zero before x[0]. The first two words after reset
are partial sums of the kernel. CHOP rises at edge 24 and turns at every
25th edge after it, so it falls at edge 250 m - 1 together with valid. The
channel decks drive CHOP with the same phase from a source 0.5 ns after
those edges, and the model's testbench from its own count of edges.

4. Simulation settings
======================

The channel decks (``benches/dc.sp``, ``benches/power.sp``) run with
``reltol=3e-3``, the KLU solver and device bypass off, and mark the
simulator's time with breakpoints just after each rising clock edge. The
marks keep the steps near 0.1 ns while the register's latches resolve;
without them every ``dc`` run moved codes within the cycle. ``dc`` settles
20 cycles after reset release before its 400 counted cycles. Section 1 of
the design notes gives the reasons, and section 1.12 there the cost of a
run and the settings tried to lower it.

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

Each table names the netlist and the run that made it. "Extracted" means the
array as extracted from its drawn layout (capacitance only) with every other
block as its schematic, which is what ``signoff/meeqsense.toml`` simulates.
"Schematic" means every block as its schematic, from ``signoff sim ...
--schematic``; the array's schematic no longer carries estimated wire loads.
"Model" means the real-number model of section 3.7, built from block
simulations of the same corner (array extracted, every other block
schematic). "CI run" is ``.ci/run`` on a clean clone of the project. The
figures of section 5.1 come from the two-core CI run at commit 51577f2 (20
settling cycles in ``dc`` and the model with the capacitance of its input
nodes, section 3.7), and those of section 5.2 from the CI run at commit
6ff4979 (the code register, every steered net of the array drawn only over
the rows that hold its tiles, and the OTA resized for a smaller input
offset), whose circuits commit 51577f2 keeps.
Commits 791de69, ed443e3, 9ae6c63 and a28b6d6, which some figures below
name, were made on a line of work that did not land as such: their changes
landed in commits 89708b2 to 51577f2, and none of them changed a circuit,
so every transistor run of theirs ran the circuits of commit 866bb0d. The
channel deck of commit 9ae6c63 (20 settling cycles) is that of commit
e9254d4, and the model of commit a28b6d6 is that of commit e9254d4.
Those of sections 5.3, 5.8 and 5.9 come from the CI run at commit d571cfb,
whose array still drew every track over every row; in the CI run at commit
6ff4979 the model's SNDR gave 66.81 to 72.28 dB against 66.81 to 72.28 dB
there, and the logic and flow rows the same figures, but those tables were
not redrawn. Older runs are named where they are still quoted, and section
5.6 gives the times of the CI runs.

5.1 DC transfer
---------------

The table lists the ``dc`` figures of the two-core CI run at commit
51577f2, with the array extracted, which gave the same figures to the
printed digits as the two-core CI run at commit a28b6d6. The channel
starts from reset, settles
20 cycles, and counts 400 cycles with CHOP toggling every 25 clocks, as the
product runs.
``err_pct`` is 100 (2 mean - frac) with the triangular window of the plan,
held to +/-2% FS at typical and +/-4% FS at every corner. ``count_err`` is
``count_err_pct``, the plain sum of the counted codes corrected by the change
of the integrator state across the window (the charge balance), with the
integrator state read from the voltage across Cint and the code unit of that
corner taken from the array's full-scale step and Cint. ``swing_v`` is the
peak integrator swing a side, against +/-0.35 V of OTA swing, ``xcm_mv`` the
mean input common mode less VCM, held to +/-50 mV by the project's row
``input_common_mode``, and ``fico`` the highest ICO frequency seen. The two
``lag_b`` columns give the fraction of a code's charge that reaches Cint a
cycle late, for the transistors and for the model (section 3.7).

=========  =====  =====  =========  =========  =======  =======  =====  =========  ========  ======  ======
Corner     frac   RANGE  err_pct    count_err  swing_v  xcm_mv   fico   agree_pct  midcycle  lag_b   lag_b
                         % FS       % FS       V        mV       MHz    model                         model
=========  =====  =====  =========  =========  =======  =======  =====  =========  ========  ======  ======
typical    +0.6   0      -0.14      -0.11      0.112      +4.7   1.75   +0.09      0         +0.076  +0.063
typical    -0.6   0      +0.08      +0.01      0.176      +4.7   1.96   -0.03      0         +0.077  +0.063
typical    +0.0   0      -0.08      -0.06      0.069      +4.7   1.51   +0.08      0         +0.077  +0.064
typical    +0.6   1      -0.12      -0.12      0.132      +5.3   1.76   +0.07      0         +0.013  +0.006
typical    -0.6   1      -0.02      +0.00      0.134      +5.3   1.74   +0.07      0         +0.014  +0.006
typical    +0.0   1      -0.09      -0.08      0.088      +5.3   1.52   +0.09      0         +0.014  +0.006
slow_cold  +0.6   0      -0.13      -0.12      0.105     -15.0   1.66   +0.09      0         +0.062  +0.052
slow_cold  -0.6   0      -0.04      +0.02      0.158     -15.0   1.85   +0.08      0         +0.063  +0.052
slow_cold  +0.0   0      -0.02      -0.02      0.053     -15.0   1.36   +0.02      0         +0.062  +0.052
slow_cold  +0.6   1      -0.16      -0.11      0.151     -14.4   1.82   +0.12      1         -0.015  -0.030
slow_cold  -0.6   1      -0.02      +0.00      0.125     -14.4   1.66   +0.06      0         -0.014  -0.030
slow_cold  +0.0   1      -0.02      -0.02      0.073     -14.4   1.37   +0.02      0         -0.014  -0.030
fast_hot   +0.6   0      -0.18      -0.20      0.132     +13.3   1.92   +0.11      0         +0.088  +0.071
fast_hot   -0.6   0      +0.00      +0.03      0.126     +13.3   1.89   +0.07      0         +0.090  +0.071
fast_hot   +0.0   0      -0.06      +0.03      0.132     +13.3   1.90   +0.06      0         +0.088  +0.071
fast_hot   +0.6   1      -0.15      -0.16      0.146     +14.0   1.93   +0.08      0         +0.019  +0.013
fast_hot   -0.6   1      +0.01      +0.02      0.152     +14.0   1.94   +0.06      0         +0.020  +0.013
fast_hot   +0.0   1      -0.04      -0.04      0.098     +14.0   1.63   +0.04      0         +0.019  +0.013
=========  =====  =====  =========  =========  =======  =======  =====  =========  ========  ======  ======

Every point meets its rows but one run of ``midcycle_changes``. The DC
figures of the schematic were not rerun since the gain path and chopping
were added. ``count_err_pct`` carries no quantization residue, and at
+/-60% FS it shows the loop's own gain error of -0.11% to -0.20% at +60% FS
(-0.14% to -0.47% before the steered nets of the array were shortened),
which the later gain calibration is meant to remove. At zero input it lies
between -0.08% and +0.03% FS (-0.09% to -0.01% FS with 40 settling cycles
at commit 6ff4979), held to +/-0.15% FS by the project's row
``count_zero``, against -0.14% to -0.02% FS with the first drawing of the
array and -0.34% to +0.64% FS before the code register (design notes,
section 1.9). ``dc`` also counts the
crossings of D1, D0 and the four keys more than 5 ns after a rising edge
from edge 0 (``midcycle_changes``), which the project's row of that name
holds at 0: every run gave 0 but slow_cold at +60% FS in the +/-10 uA
range, the same run as in the CI runs at commits 6ff4979 and c4b1cfa, where
a holding latch of the register lost its state in the simulation (design
notes, section 1.11; at commits d39d619 and 183f528 it was typical at -60%
FS in the same range); the row names its six recorded attempts as out of
reach, and
``signoff/pending`` lists it. The count split at the chop edges
(``count_low_pct``, ``count_high_pct``) scatters by up to +/-0.6% FS
without mismatch, because the state is read at 16 window ends, and no row
holds it.

``agree_pct`` is the model's mean code less the transistors', in % FS, held
to +/-1% FS by ``model_agreement`` at -60%, 0 and +60% FS. ``dc`` builds the
model at its own corner and input from the block simulations of section 3.7
and runs it without noise, chopped in step with the transistors, from reset,
for 20 cycles and then 20 000 counted cycles with the same triangular
window. The model's long record keeps its own quantization residue below
0.01% FS, so ``agree_pct`` carries the scatter of the 400-cycle transistor
figure and whatever the model leaves out. It lies within -0.03 to +0.12% FS
in the CI runs at commits 51577f2 and a28b6d6, as at commit 6ff4979.
With the resized OTA the peak swing at -60% FS in the +/-2.5 uA range rose
to 0.176 V at typical (0.115 V before), still half of the OTA's swing.
The figure below plots both errors.

.. image:: dc_transfer.png
   :width: 90%

The figure is drawn by ``doc/plots/dc_transfer.py`` from the ``dc`` runs of
the CI run at commit 6ff4979 (``make plots``).

5.2 Block rows
--------------

The locked rows on the blocks are listed below with their worst value over
the three corners (and both ranges where the row has them), from the CI run
at commit 6ff4979. Every bench that contains the array simulated it
extracted, and every other block as its schematic.

==================================  ===============  ==================  ==========================
Row                                 Limit            Result              Bench
==================================  ===============  ==================  ==========================
Supply power, +/-10 uA range        at most 1 mW     0.677 mW (typical)  ``power``
Offset sigma, +/-2.5 uA range       at most 2% FS    0.773% FS           ``offset``, 30 samples
Ratio of the full scales            3.94 to 4.06     3.9999 to 4.0000    ``ratio``
OTA differential phase margin       at least 55 deg  63.0 deg            ``ota_loop``
OTA output CM phase margin          at least 45 deg  112.7 deg           ``ota_loop``
Input CM loop phase margin          at least 45 deg  55.8 deg            ``icm_loop``
Highest ICO frequency               at most 2.5 MHz  2.044 MHz           ``ico_span``
ICO start-up                        at most 2        0.43 periods        ``ico_start``
==================================  ===============  ==================  ==========================

The offset also meets the 1% FS stretch row. ``offset_pct`` is the raw
figure with CHOP held low. The project's own rows on the gain path, the
start-up, the chopped offset and the whole codes are listed below, from the
same run.

==================================  ===============  ==================  ==========================
Row (project's own)                 Limit            Result              Bench
==================================  ===============  ==================  ==========================
Full-scale step sigma from IREF     at most 0.4%     0.292%              ``gain``, 30 samples
Chopped offset sigma, static        at most 0.1% FS  0.00004% FS         ``offset``, 30 samples
Start-up from a 2 us VDD ramp       at most 20 us    17.9 us             ``startup``
Code moving within the cycle        0                1 in one run        ``dc``
Same, quantizer path                0                0                   ``converter``
Key skew, leaving XP less XM        +/-0.05 ns       -0.0003 ns          ``converter``
Count at zero input, no mismatch    +/-0.15% FS      -0.09% FS           ``dc``
OTA input offset sigma              at most 1.2 mV   0.758 mV            ``ota_offset``, 30 samples
==================================  ===============  ==================  ==========================

``ota_offset`` runs the OTA alone in unity feedback at VCM with its bias
current and prints the input offset, INP less INM, which is XP less XM with
the sign turned in the integrator. The OTA's power and its margins moved
with its resize (section 3.2): 0.677 mW against 0.612 mW, and 63.0 against
70.4 degrees of differential margin in the +/-2.5 uA range at fast_hot.

``gain`` runs the bias block (schematic) and the extracted array with IREF
from its pin source, and prints the error of the DAC's full-scale step
(y = +1 against y = -1) in %. ``startup`` ramps VDD from 0 in 2 us with
IREF on and every node at zero, with the bias block, the input common-mode
loop and the array, and prints the time from the start of the ramp until
the DAC's differential current and the current each side takes are within
1% of their final values: 14.8 us at typical, 17.9 us at slow_cold and
15.0 us at fast_hot. The chopped offset is the mean of the offsets with CHOP
low and high, a static figure from operating points, and is left by the
output resistance of the units alone, because every pair swaps exactly. It
removes the static mismatch by construction, so it is not the offset of
the count, which section 5.7 reads from mismatch samples of ``dc`` at zero
input. Its planted fault, pair 2 wired to its own
sides in both chop states, is caught by that row in the same CI run.

The drawn array's own configuration (``signoff/dac_array.toml``) runs
``offset`` and ``gain`` on the extracted array alone and gave the same
0.773% FS for ``array_offset_sigma``, 0.00004% FS for
``array_offset_chopped_sigma`` and 0.292% for ``array_gain_sigma`` (0.336%
before the steered nets were shortened), and its DRC, LVS and extraction
checks passed.
On the schematic (``signoff sim ... --schematic``) the sigmas are 0.972% FS
of offset and 0.313% of gain. The two differ because the extracted devices
are numbered in another order, so the same seeds draw other values, and
both sets are samples of one distribution. ``ota_loop`` loads XP and XM with
a 1 pF MIM capacitor a side in place of the array, whose extracted wiring
is 0.12 pF a side.

5.3 Quantizer path and loop coefficient
---------------------------------------

The table gives the ICO centre frequency, the gain Kico Gm = d(fP - fM)/dVd
of the path from the integrator outputs, the highest ICO frequency and the
start figure, with the loop coefficient g = 4 Kico Gm Iu T^2 / Cint. f0,
fmax and the start figure come from ``ico_span`` and ``ico_start``, and Kico
Gm, Iu and Cint from ``loop_coefficient`` in the same runs (``make
crossings`` at commit 2802761, ``signoff sim`` at each condition). Kico Gm agrees with
``ico_span`` within 0.06%. Iu is a quarter of the array's DAC step on ideal
2.5 uA references (extracted array), and Cint is the capacitance of the
drawn integrator bank from a 10 kHz AC run, which follows the MIM model
exactly. The rows of the three corners for f0, fmax and the start figure
are those of the CI run at commit d571cfb, with the level shifter of
section 3.4. The other rows and columns come from the crossings run, which
preceded the level shifter and the code register and was not repeated;
neither moves Kico Gm, Iu or Cint.

===============================  ======  ==========  ======  =======  ======  =======  =====
Condition                        f0      Kico Gm     fmax    start    Iu      Cint     g
                                 MHz     MHz/V       MHz     periods  uA      pF
===============================  ======  ==========  ======  =======  ======  =======  =====
typical (tt, 1.80 V, 27 C)       1.240   8.224       1.946   0.43     2.553   9.983    0.336
slow_cold (ss, 1.62 V, -40 C)    1.170   8.414       1.856   0.41     2.542   11.161   0.307
fast_hot (ff, 1.98 V, 85 C)      1.334   8.248       2.044   0.40     2.563   8.861    0.382
slow_cold at 1.98 V              1.184   8.405       1.889   0.43     2.560   11.161   0.308
fast_hot at 1.62 V               1.297   8.119       1.999   -0.35    2.545   8.861    0.373
ss, 1.62 V, -40 C, low R and C   1.171   9.771       1.857   0.68     2.542   8.861    0.448
ff, 1.98 V, 85 C, high R and C   1.335   7.150       2.045   -0.28    2.563   11.161   0.263
===============================  ======  ==========  ======  =======  ======  =======  =====

Cint in the +/-10 uA range is exactly four times the value given and Iu four
times, so g agrees between the ranges to 1e-5 at every condition. Every
condition lies within the plan's window of 0.25 to 0.45. The same bench swept
over both supplies and both temperatures at the two passives settings gave
g from 0.257 (ff, 1.62 V, 85 C, high R and C) to 0.452 (ss, 1.98 V, -40 C,
low R and C). The high end lies 0.4% above the window, at a combination
outside the crossings listed here. The window is the plan's margin for the
loop's stability, so the loop was checked there with the model: ``sndr`` at
that combination (``signoff sim benches/crossings.toml sndr --corner
slow_low_passives --at vdd=1.98``, commit 3c2e955) gave 67.2 dB in the
+/-2.5 uA range and 72.0 dB in the +/-10 uA range, level with the corners of
section 5.8, so the high end needs no change. Iu on
the ideal references is 1.7% to 2.5% above the 2.5 uA that the channel's
gain implies (section 5.1), so these values of g lean high by up to 2%, and
the high end is 0.442 with Iu at 2.5 uA.

The code register of ``keys`` adds one clock of delay between a ring's
sample and the DAC, so the loop's characteristic equation becomes
2z^3 - 2z^2 + gz + g = 0. Its largest pole lies at 0.69 for g = 0.26, 0.75
at the typical 0.336 and 0.82 at 0.452, the highest g of the sweep above,
and reaches the unit circle at g = 0.83, so the delay leaves a factor of
1.8 in g over the highest value measured. A second clock would turn the
loop unstable at g = 0.54. The model carries the same delay, and ``make
loop_margin`` runs its ``sndr`` with g raised through Cint (section 5.8).

The model reads the rings through the curves below, taken by
``model/ico_curve.sp`` in the ``sndr`` runs of the CI run at commit 6ff4979
and drawn by ``doc/plots/ico_curve.py``. The right panel folds in the
transconductor, whose clamp flattens the curve beyond about 0.25 V.

.. image:: ico_curve.png
   :width: 90%

5.4 Blocks at the crossings
---------------------------

Each block's shortest bench was run once at the four crossings that the
supply, temperature and passives ranges allow beyond the sign-off corners
(``make crossings`` at commit bcdd5f4, with ``converter`` for the first
time). The OTA was then resized (section 3.2), and ``ota_loop``,
``icm_loop`` and ``power`` were run again at the crossings with the new OTA
in a copy of that commit carrying the change; the other benches do not
contain the OTA. Benches that contain the array used the extracted array,
and the others the schematic. The table lists the figures that a row
judges, with both ranges where the bench has them (lowest..highest).
``offset`` and ``gain`` ran without mismatch, where their figures are near
zero by symmetry, so they show only that the operating point converged
(``offset_pct`` and ``offset_chopped_pct`` at most 4e-7% FS, ``gain_pct``
0.07% to 0.12%).

=================================  ===========  ===========  ============  ============  ============
Figure                             ss, 1.98 V,  ff, 1.62 V,  ss, 1.62 V,   ff, 1.98 V,   Limit
                                   -40 C        85 C         -40 C, low    85 C, high
                                                             R and C       R and C
=================================  ===========  ===========  ============  ============  ============
``ratio`` fs_ratio                 4.0000       3.9999       3.9999        4.0000        3.94..4.06
``ota_loop`` pm_deg                81.5..125    65.0..98.8   94.0..107     70.4..113     >= 55
``ota_loop`` cm_pm_deg             110..114     112..122     123..127      110..113      >= 45
``icm_loop`` pm_deg                60.3..69.2   61.8..63.0   59.7..61.8    61.3..69.2    >= 45
``ico_span`` f0_mhz                1.184        1.296        1.170         1.334         1.125..1.375
``ico_span`` fmax_mhz              1.888        1.998        1.856         2.043         <= 2.4
``ico_start`` start_periods        0.41         0.41         0.41          0.40          <= 2
``power`` p_mw, either range       0.784        0.594        0.615         0.747         <= 1
``startup`` start_us               14.0         15.3         18.4          15.0          <= 20
``converter`` midcycle_changes     0            0            0             0             0
``converter`` key_skew_ns          -0.138       +0.0001      -0.085        +0.0003       -0.05..0.05
``converter`` counts_lost          0            2            0             0             none
=================================  ===========  ===========  ============  ============  ============

Every figure meets its row except ``key_skew_ns`` at the two slow
crossings. In each of those runs one flip-flop of the code register lost
its state in the simulation 2 to 3 ns after a rising edge: the key rose as
it should and fell back within 5 ns, so ``midcycle_changes`` stays 0, and
both keys of that unit then sat near 0 V for the rest of the cycle. The
difference of the two keys rang about zero there and added about a hundred
crossings to the mean, which sets the skew figure. A copy of the
slow_low_passives run that wrote every node showed the master latch flip
opposite to its input in a 0.53 ns step in which the input fell, the event
of design notes, section 1.11. ``signoff/pending`` lists the two misses.

The input common-mode loop's margin in the +/-2.5 uA range fell from 82
to 88 degrees before the gain path and chopping were added to about 60 to
70 degrees now, because the bias block's feed from the NREF line adds a
second path back to the loop through the array's dump node, which carries
less capacitance since the steered nets were shortened (design notes,
section 3.13), and the margin stays above the 45-degree row at every corner
and crossing. The VCM
divider's extra 14 uA and the resized OTA's 36 uA show in ``power``. The
OTA's DC gain is 59.3 to 60.3 dB at these points (52.8 to 54.9 dB before
the resize) and its differential unity-gain frequency 2.5 to 8.4 MHz.
``power`` saves only the supply current, so it shows that bias,
converters and keys draw their current at the crossings but not that they
convert. The channel's conversion is shown by ``dc`` at the three corners.

5.5 RANGE change while running
------------------------------

``make range_toggle`` (``signoff sim`` at typical, extracted array, commit
d39d619, with the gain path, chopping and the code register; run beside
the CI run of that commit) runs the channel three times with a 2 uA input:
in the +/-2.5 uA range, in the +/-10 uA range, and with RANGE raised 5 ns
after clock edge 200. Each counted code stands for 2 IFS over one period.
The charge counted less the charge that flowed was -1 pC in the +/-2.5 uA
range, -4 pC in the +/-10 uA range and +4 pC in the toggled run, against a
total of 160 pC. The run at commit fb77444, before the gain path, gave 0,
0 and +8 pC, and a run with the resized OTA of section 3.2 (commit
35ff045) gave -1, -4 and +7 pC.

The charge error of a run is the change of the charge held by the integrator
between the start and the end of the count, which a few codes of loop state
bound at 1 pC a code in the +/-2.5 uA range and 4 pC a code in the +/-10 uA
range. The toggle switches in three Cint units whose plates already follow
the OTA outputs, so the integrator voltage is kept while the charge it
stands for grows fourfold. In the run at commit fb77444 the state at edge
200 was about 1.6 codes (-0.163 V between the outputs), and with the toggled
run ending in the +/-10 uA range its +8 pC lay within these bounds, as the
+4 and +7 pC of the later runs do (1.75 codes of 4 pC); the error does not
accumulate. An
earlier run of the same bench, before the fix of design review R1, gave -2
pC, 0 pC and +1 pC.

5.6 Simulation time
-------------------

The CI runs below (``.ci/run`` on a clean clone, empty HOME) were made on
one machine of eight cores on 2026-12-23.

- Commit 19a0434 (the circuits of the code register), eight cores: SIGNOFF
  PASS for both configurations in 2250 s, 37.5 minutes. Its ``spec`` check
  of ``meeqsense`` took 1644 s and its faults check 583 s, with all five
  faults caught; the key-register fault replayed one converter run in
  424 s. From 25 minutes in, one to four simulations of the trace of
  design notes section 1.10 shared the machine.
- Commit d39d619 (the shortened steered nets of the array), on two cores
  (``taskset -c 0,1``, on which signoff ran two jobs at a time): 5922 s,
  98.7 minutes, within the 120 minutes that CI must fit on two cores. Its
  ``spec`` check took 5280 s and its faults check 587 s. It ended with
  SIGNOFF FAIL on one row, ``midcycle_changes`` (design notes, section
  1.11); every other row and all five faults passed. The recorded runs of
  section 5.7 ran beside it on the other six cores.
- Commit 8133fdf (the damped trapezoidal rule), eight cores: stopped after
  12 of its 18 ``dc`` runs, two of which had moved keys within the cycle
  (design notes, section 1.11).
- Commit 183f528 (the plain rule again, ``midcycle_changes`` listed in
  ``signoff/pending``), eight cores: 2022 s, 33.7 minutes, exit 0. SIGNOFF
  PASS for ``dac_array`` and SIGNOFF OPEN for ``meeqsense``: its ``spec``
  check (1407 s) met 29 of 30 rows, and ``midcycle_changes`` gave 1 in the
  same nominal run as at commit d39d619, open under its pending row (the
  item was reported as an error, because the row's ``out_of_reach`` named
  its attempts as text where signoff reads record files; the row no longer
  names them). Its faults check caught all five faults in 590 s.
- Commit 6ff4979 (the resized OTA, ``midcycle_changes`` out of reach),
  eight cores: 2703 s, 45.1 minutes, exit 0. SIGNOFF PASS for
  ``dac_array`` and SIGNOFF OPEN for ``meeqsense``: its ``spec`` check
  (1962 s) met 30 of 31 rows, and ``midcycle_changes`` gave 1 in one
  nominal run (slow_cold, +60% FS, +/-10 uA range), reported as unmet and
  out of reach. Its faults check caught all five faults in 713 s. Nothing
  else ran on the machine, yet ``converter`` and ``flow``, which the OTA
  does not enter, took 35% and 27% longer than at commit 183f528, so the
  machine was slower in this run. It was not repeated on two cores.

- Commit a28b6d6 (20 settling cycles in ``dc``, no noise analysis in
  its model, the model with the input nodes' capacitance, the mirror fault
  on one ``sndr`` run), two cores (``taskset -c 0,1``, on which signoff ran
  two jobs at a time), clean clone and empty HOME: 7838 s, 130.6
  minutes, exit 0. SIGNOFF PASS for ``dac_array`` and SIGNOFF OPEN for ``meeqsense``: its ``spec`` check (7071 s) met 31 of 32 rows, and ``midcycle_changes`` gave 1 in the same nominal run as at commit 6ff4979 (slow_cold, +60% FS, +/-10 uA range), open under its pending row. Its faults check caught all five faults in 701 s. The run took longer than the 120 minutes that CI must fit on two cores; its 18 ``dc`` runs took 10 063 s against 8036 s at commit d39d619 on two cores. For its first 78 minutes the
  mismatch runs of section 5.7 ran on the other six cores.
- Commit 51577f2 (the same circuits, benches and model as commit
  a28b6d6, landed), two cores (``taskset -c 0,1``), clean clone and empty
  HOME, with nothing else running on the machine: 4865 s, 81.1 minutes,
  exit 0, within the 120 minutes that CI must fit on two cores. tcltest
  passed 132 of 132. SIGNOFF PASS for ``dac_array`` and SIGNOFF OPEN for
  ``meeqsense``: its ``spec`` check (4373 s) met 31 of 32 rows, and
  ``midcycle_changes`` gave 1 in the same nominal run as at commits
  6ff4979 and a28b6d6 (slow_cold, +60% FS, +/-10 uA range), open under
  its pending row. Its faults check caught all five faults in 451 s. Its
  18 ``dc`` runs gave the figures of the run at commit a28b6d6 to the
  printed digits (section 5.1), and ``sndr`` gave 67.246, 66.825 and
  67.771 dB in the +/-2.5 uA range and 71.291, 70.894 and 72.256 dB in the
  +/-10 uA range (typical, slow_cold, fast_hot), within 0.02 dB of the
  CI run at commit 866bb0d (67.233, 66.811, 67.777, 71.300, 70.893 and
  72.275 dB), before the model held the input nodes' capacitance.

The split of each ``spec`` check by bench comes from the times of the
files in each run folder.

==============  ====  ==========================  ==========================  ==========================  ==========================  ==========================
Bench           Runs  Run time s (longest),       Run time s (longest),       Run time s (longest),       Run time s (longest),       Run time s (longest),
                      19a0434, eight cores        d39d619, two cores          6ff4979, eight cores        a28b6d6, two cores          51577f2, two cores
==============  ====  ==========================  ==========================  ==========================  ==========================  ==========================
``dc``          18    8601 (608)                  8036 (554)                  10020 (640)                 10063 (661)                 6574 (457)
``converter``   3     1239 (442)                  1196 (438)                  1611 (605)                  2046 (779)                  1149 (421)
``sndr``        6     817 (145)                   528 (95)                    657 (117)                   812 (149)                   384 (66)
``flow``        1     391                         305                         372                         421                         232
``ico_span``    5     95 (25)                     84 (19)                     99 (22)                     108 (25)                    54 (11)
``power``       1     79                          62                          102                         126                         69
``ico_start``   3     77 (28)                     64 (23)                     81 (29)                     82 (28)                     41 (14)
``startup``     3     62 (24)                     35 (14)                     41 (15)                     50 (19)                     19 (7)
``gain``        30    50 (3)                      29 (1)                      38 (2)                      34 (2)                      17 (1)
``offset``      30    33 (1)                      29 (1)                      45 (2)                      43 (2)                      23 (1)
``icm_loop``    3     11 (4)                      11 (4)                      14 (5)                      17 (6)                      9 (3)
``logic``       1     6                           4                           5                           6                           3
``ota_loop``    3     5 (2)                       4 (2)                       5 (2)                       7 (2)                       3 (1)
``ratio``       3     3 (1)                       2 (1)                       3 (1)                       4 (2)                       2 (1)
``ota_offset``  30    -                           -                           8 (0)                       9 (0)                       4 (0)
==============  ====  ==========================  ==========================  ==========================  ==========================  ==========================

The benches total 191 CPU-minutes on eight cores and 173 on two at
commits 19a0434 and d39d619 (218 at commit 6ff4979), where
fewer jobs share the memory and the flow's threads. A ``dc`` run alone
took 305 s at typical and zero input, against 582 s for the same run
among eight in CI. The faults add about 26 CPU-minutes, most of them the
mirror fault's six ``sndr`` runs (about 17 minutes) and the key fault's
converter run (about 7). A CI run of a copy of commit efc6f46's tree,
with the circuits of commit 19a0434, had taken 6333 s on eight cores of
another machine of this kind (its benches 487 CPU-minutes), so the
machine sets much of the time. The eighteen ``dc`` runs and three
``converter`` runs fill eight cores for about three rounds, and the
converter runs start only after the locked rows' runs, so the run stays
above the 30 minutes aimed at; ``signoff/pending`` lists that.

In the two-core run at commit a28b6d6 the benches took 231
CPU-minutes by the times of their run folders, 168 of them the 18
``dc`` runs, and the faults 14.3 CPU-minutes, with the mismatch runs
beside it. In the two-core run at commit 51577f2, alone on the machine,
the benches took 143 CPU-minutes by the same measure, 110 of them the 18
``dc`` runs (365 s each, two at a time), against the budget of 85, and the
faults 9.2 CPU-minutes (the key fault's converter run 6.9, the mirror
fault's ``sndr`` run 1.3), within the budget of 10 (design notes, section
1.12). A ``dc`` run alone at typical, zero input, +/-2.5 uA range, took
257 s for the whole bench on the same day, 231 s of it the transistor
run, against the budget of 150 s.

5.7 Runs beyond the locked points
---------------------------------

The runs in this section are recorded make targets outside CI, each
``signoff sim`` on the extracted array. The runs at commit d39d619 used
the channel decks before the trapezoidal rule was damped (commit 8133fdf).
The earlier overload run and mismatch samples at zero input were run with
the circuits and channel deck of commit 037b954 (the code register). The channel cases ran at commit d603a12 and
those at slow_cold and fast_hot at commit fb77444, before the gain path,
chopping and the code register; their single-input cases at typical were
repeated on a copy of commit efc6f46, whose circuits are those of commit
037b954, and are given after the first table of cases. The mismatch
samples at +/-60% FS ran at commit 8de2bb8 and again at commit d39d619.
The overload runs, the RANGE toggle, the channel cases at typical and the
mismatch samples at zero input were repeated with the resized OTA of
section 3.2 (commit 35ff045); the mismatch samples at +/-60% FS were not.
The overload runs, the mismatch samples and the channel cases at typical
were repeated at commit d39d619 (the shortened steered nets of the array),
beside the CI run of that commit; each table names its commit. A figure that misses the
bound it is compared with stays in the table and in ``signoff/pending``.

Overload (``make overload``) runs ``dc`` at +/-95% FS at slow_cold, where the
integrator has the least swing. The table gives its figures with the
resized OTA of section 3.2 (commit 35ff045, extracted array), and in
brackets those of commit d39d619. The run before the gain path (commit
d603a12) peaked at 0.188 V.

=====  =====  ==============  ==============  ==============  =======  =====  ========
frac   RANGE  err_pct         count_err       swing_v         xcm_mv   fico   midcycle
              % FS            % FS            V               mV       MHz
=====  =====  ==============  ==============  ==============  =======  =====  ========
+0.95  0      -0.12 (+0.32)   -0.16 (+0.05)   0.129 (0.186)   -15.0    1.81   0 (1)
+0.95  1      -0.11 (-0.12)   -0.11 (-0.12)   0.148 (0.146)   -14.5    1.80   0 (0)
-0.95  0      -0.36 (+0.17)   -0.05 (+0.07)   0.200 (0.220)   -15.0    1.87   1 (1)
-0.95  1      +0.03 (+0.32)   +0.03 (+0.16)   0.149 (0.180)   -14.5    1.81   0 (1)
=====  =====  ==============  ==============  ==============  =======  =====  ========

The peak swing of 0.200 V stays under the OTA's +/-0.35 V, so the switched
Cint holds a code unit to 0.05 V a side in both ranges. One of the four
runs moved one key within the cycle: KBM 111 ns after rising edge 214 at
-95% FS in the +/-2.5 uA range (read on the deck's 2 ns grid), against
three of four at commit d39d619. No clock edge is near it, so it is of the
kind that design notes section 1.11 traces to the simulator, a holding
latch of the register losing its state. ``signoff/pending`` lists it.

Further channel cases (``make channel_cases`` at typical, and the same bench
at slow_cold and fast_hot by ``signoff sim benches/cases.toml cases
--corner slow_cold,fast_hot --at frac=0.95,-0.95 --at share=1 --at
hirange=0,1 --at burst=0``) drive one input alone, both inputs near full
scale, or a burst of +/-150% FS for the first 150 cycles followed by +30% FS,
counted from 100 cycles after the step. "INP alone" sets the current into
INP and leaves INM undriven. The table lists every case against the
+/-2% FS and +/-50 mV bounds of the typical DC rows.

==========  ====================  =====  ========  =======  =======
Corner      Case                  RANGE  err_pct   xcm_mv   swing_v
                                         % FS      mV       V
==========  ====================  =====  ========  =======  =======
typical     INP alone, +90% FS    0      -0.53     +96.0    0.144
typical     INP alone, -90% FS    0      +0.70     -123.7   0.147
typical     INM alone, +90% FS    0      -0.92     -123.7   0.154
typical     INM alone, -90% FS    0      +0.65     +96.0    0.148
typical     INP alone, +90% FS    1      -0.54     +97.0    0.156
typical     INP alone, -90% FS    1      +0.35     -123.1   0.154
typical     INM alone, +90% FS    1      -0.61     -123.1   0.157
typical     INM alone, -90% FS    1      +0.12     +97.0    0.158
typical     both, +99% FS         0      -0.63     -12.8    0.153
typical     both, -99% FS         0      +0.69     -12.8    0.152
typical     both, +99% FS         1      -0.55     -12.2    0.163
typical     both, -99% FS         1      +0.72     -12.2    0.198
typical     +150% to +30% FS      0      -0.21     -12.8    0.088
typical     -150% to +30% FS      0      -0.20     -12.8    0.087
typical     +150% to +30% FS      1      -0.20     -12.2    0.115
typical     -150% to +30% FS      1      -0.21     -12.2    0.108
slow_cold   INP alone, +95% FS    0      +0.23     +91.3    0.133
slow_cold   INP alone, -95% FS    0      -0.47     -146.0   0.145
slow_cold   INP alone, +95% FS    1      -0.01     +92.0    0.174
slow_cold   INP alone, -95% FS    1      -0.14     -145.6   0.158
fast_hot    INP alone, +95% FS    0      -1.28     +102.3   0.193
fast_hot    INP alone, -95% FS    0      +1.56     -120.4   0.324
fast_hot    INP alone, +95% FS    1      -1.14     +103.4   0.262
fast_hot    INP alone, -95% FS    1      +0.98     -122.0   0.256
==========  ====================  =====  ========  =======  =======

Every case converts within +/-2% FS and recovers from the burst. During the
burst the loop holds a mean code of about +/-0.63 (126% FS) with the
integrator outputs 0.9 V from VCM, and after the step they return within
0.06 V of VCM in 40 cycles (read from the waveforms of the +150% FS case in
the +/-2.5 uA range). With one input driven the input common mode moves
by up to 146 mV, against the 50 mV bound, because the input common-mode loop
is proportional (design notes, section 3.9). The swing of 0.324 V at
fast_hot is reached in the first 10 us of the counted window, while the
common mode settles from reset, and the swing stays under 0.21 V after it.

The single-input cases at typical were repeated with the code register
(``signoff sim benches/cases.toml cases --corner typical --at
frac=0.9,-0.9 --at share=1,0 --at hirange=0,1 --at burst=0`` on a copy of
commit efc6f46, whose circuits are those of commit 037b954, extracted
array); the
both-input and burst cases and the other corners were not.

==========  ====================  =====  ========  =======  =======  ========
Corner      Case                  RANGE  err_pct   xcm_mv   swing_v  midcycle
                                         % FS      mV       V
==========  ====================  =====  ========  =======  =======  ========
typical     INP alone, +90% FS    0      -0.21     +113.9   0.142    0
typical     INP alone, -90% FS    0      +0.30     -104.7   0.173    0
typical     INM alone, +90% FS    0      -0.26     -104.7   0.141    0
typical     INM alone, -90% FS    0      +0.15     +113.9   0.139    0
typical     INP alone, +90% FS    1      -0.20     +114.6   0.150    0
typical     INP alone, -90% FS    1      +0.12     -104.1   0.147    0
typical     INM alone, +90% FS    1      -0.22     -104.1   0.148    0
typical     INM alone, -90% FS    1      +0.10     +114.6   0.149    0
==========  ====================  =====  ========  =======  =======  ========

The errors lie within -0.26 to +0.30% FS against -0.92 to +0.70% FS before,
and no register output moved within the cycle. The input common mode
still moves by +114 to -105 mV with one input driven, against the 50 mV of
the both-input rows, and ``signoff/pending`` keeps that miss.

All sixteen cases at typical were repeated at commit d39d619 (``make
channel_cases``, extracted array), with the shortened steered nets of the
array.

==========  ====================  =====  ========  =======  =======  ========
Corner      Case                  RANGE  err_pct   xcm_mv   swing_v  midcycle
                                         % FS      mV       V
==========  ====================  =====  ========  =======  =======  ========
typical     INP alone, +90% FS    0      -0.12     +114.0   0.142    0
typical     INP alone, -90% FS    0      +0.09     -104.7   0.141    0
typical     INM alone, +90% FS    0      -0.17     -104.7   0.141    0
typical     INM alone, -90% FS    0      +0.10     +114.0   0.144    0
typical     INP alone, +90% FS    1      +0.17     +114.6   0.207    1
typical     INP alone, -90% FS    1      +0.06     -104.1   0.153    0
typical     INM alone, +90% FS    1      -0.07     -104.0   0.156    1
typical     INM alone, -90% FS    1      -0.12     +114.6   0.144    1
typical     both, +99% FS         0      -0.15       +4.6   0.151    0
typical     both, -99% FS         0      +0.10       +4.6   0.161    0
typical     both, +99% FS         1      -0.17       +5.3   0.158    0
typical     both, -99% FS         1      +0.06       +5.3   0.159    0
typical     +150% to +30% FS      0      -0.04       +4.6   0.078    0
typical     -150% to +30% FS      0      -0.18       +4.6   0.097    0
typical     +150% to +30% FS      1      -0.09       +5.3   0.114    0
typical     -150% to +30% FS      1      -0.20       +5.3   0.109    0
==========  ====================  =====  ========  =======  =======  ========

Every case meets the +/-2% FS row: the errors lie within -0.20% to +0.17%
FS. Three single-input cases of the +/-10 uA range moved one key within
the cycle each, of the kind that design notes section 1.11 traces to the
simulator. The input common mode still moves by +115 to -105 mV with one
input driven, and ``signoff/pending`` keeps that miss; the cases at
slow_cold and fast_hot were not repeated.

The sixteen cases at typical ran again with the resized OTA of section 3.2
(``make channel_cases`` at commit 35ff045, extracted array).

==========  ====================  =====  ========  =======  =======  ========
Corner      Case                  RANGE  err_pct   xcm_mv   swing_v  midcycle
                                         % FS      mV       V
==========  ====================  =====  ========  =======  =======  ========
typical     INP alone, +90% FS    0      -0.13      +114.0  0.141    0
typical     INP alone, -90% FS    0      +0.06      -104.7  0.143    0
typical     INM alone, +90% FS    0      -0.16      -104.7  0.149    0
typical     INM alone, -90% FS    0      +0.10      +114.0  0.144    0
typical     INP alone, +90% FS    1      -0.14      +114.6  0.156    0
typical     INP alone, -90% FS    1      +0.06      -104.1  0.152    0
typical     INM alone, +90% FS    1      -0.14      -104.1  0.158    0
typical     INM alone, -90% FS    1      +0.07      +114.6  0.150    0
typical     both, +99% FS         0      -0.15        +4.6  0.155    0
typical     both, -99% FS         0      +0.10        +4.6  0.155    0
typical     both, +99% FS         1      -0.18        +5.3  0.171    0
typical     both, -99% FS         1      +0.01        +5.3  0.245    0
typical     +150% to +30% FS      0      -0.04        +4.6  0.080    0
typical     -150% to +30% FS      0      -0.19        +4.6  0.091    0
typical     +150% to +30% FS      1      -0.03        +5.3  0.090    0
typical     -150% to +30% FS      1      -0.18        +5.3  0.110    0
==========  ====================  =====  ========  =======  =======  ========

Every case meets the +/-2% FS row, within -0.19% to +0.10% FS, and no
register output moved within the cycle in any of them. The input common
mode still moves by +115 to -105 mV with one input driven, a miss that
``signoff/pending`` keeps, because the input common-mode loop is
proportional and the OTA does not enter it.

Mismatch samples of ``dc`` (``make dc_mismatch``, ``signoff sim`` at
typical on the schematic, commit 8de2bb8) run five fixed seeds, named by their number, at +/-60% FS in
both ranges, chopped as the product runs. ``count_err_pct`` is the count
corrected by the change of the integrator state across the window (the
charge balance), judged against +/-1% FS, and ``err_pct`` the 400-cycle
triangular figure, judged against the +/-2% FS of the typical DC row. The
table gives every point, with the raw offset that ``offset`` gives for the
same seed number (unchopped, and the mean of both chop states).

=======  =====  ==========  ==========  ==========  ==========  =======  ==========  ==========
Seed     RANGE  count_err   count_err   err_pct     err_pct     xcm_mv   offset_pct  offset_pct
                +60% FS     -60% FS     +60% FS     -60% FS     +60% FS  unchopped   chopped
=======  =====  ==========  ==========  ==========  ==========  =======  ==========  ==========
none     0      -0.37       +0.41       -0.45       +0.18       +4.6
1        0      -0.38       +0.08       -0.34       -0.07       +27.6    +0.81       -0.00004
2        0      -0.33       +0.55       -0.33       +0.57       -3.5     +0.61       -0.00005
3        0      -0.05       +0.46       -0.02       +0.62       -17.3    +0.14       -0.00004
4        0      -0.52       +0.17       -0.09       +0.18       -7.7     +1.79       -0.00008
5        0      -0.46       +0.35       -0.59       +0.34       +13.3    +0.49       -0.00003
none     1      -0.22       +0.07       -0.19       +0.07       +5.3
1        1      -0.30       -0.18       -0.34       -0.19       +27.5
2        1      -0.28       +0.11       -0.31       +0.11       -2.4
3        1      -0.39       -0.01       -0.22       +0.01       -17.1
4        1      +0.15       +0.01       +0.19       +0.03       -8.1
5        1      -0.41       +0.42       -0.43       +0.40       +12.9
=======  =====  ==========  ==========  ==========  ==========  =======  ==========  ==========

Every point meets both bounds: ``count_err_pct`` lies within -0.52% to
+0.55% FS and ``err_pct`` within -0.59% to +0.62% FS, where the unchopped
channel with the old gain path had missed the +/-2% FS row at two of ten
points (-3.70% and +2.90% FS, commit d603a12). The raw offsets of these
seeds reach +1.79% FS, and chopping leaves less than 0.0001% FS of them.
What remains is the loop's own gain error, about -0.4% at typical in the
+/-2.5 uA range (the nominal row), and the full-scale error of the array
(``gain``, section 5.2). The seed number does not give the array the same
draws in both benches, because the channel deck draws the clock buffer's
and the bias block's devices before the array's, so the offset columns
cannot be compared point by point.

The same command was repeated at commit d39d619, with the code register,
chopping and the shortened steered nets (``signoff sim benches/mismatch.toml
dc --corner typical --at frac=0.6,-0.6 --at hirange=0,1 --out
build/runs/dc_mismatch -j 3``, extracted array). The configuration holds a
ten-sample row, so it ran ten seeds at each point, 44 runs in all, with the
midcycle column added.

=======  =====  ==========  ==========  ==========  ==========  =======  ==========
Seed     RANGE  count_err   count_err   err_pct     err_pct     xcm_mv   midcycle
                +60% FS     -60% FS     +60% FS     -60% FS     +60% FS  +60 / -60
=======  =====  ==========  ==========  ==========  ==========  =======  ==========
none     0      -0.10       +0.03       -0.12       +0.05        +4.6    0 / 0
1        0      -0.19       +0.14       -0.16       +0.09       +27.8    0 / 0
2        0      -0.31       +0.23       -0.34       +0.26        -3.7    0 / 0
3        0      -0.09       +0.05       -0.08       +0.05       -17.6    0 / 0
4        0      +0.70       -0.21       +0.79       -0.23        -7.3    1 / 0
5        0      -0.80       +0.16       -0.63       +0.19       +13.2    1 / 0
6        0      -0.46       -0.01       -0.45       -0.01       +17.8    0 / 0
7        0      -0.34       +0.30       -0.36       +0.30       +15.4    0 / 0
8        0      -0.14       +0.04       -0.19       +0.01        -4.5    0 / 1
9        0      -0.23       +0.15       -0.22       +0.17        -1.5    0 / 0
10       0      +0.29       -0.37       +0.29       -0.35       +11.4    0 / 0
none     1      -0.12       -0.12       -0.12       -0.24        +5.3    0 / 1
1        1      -0.12       +0.01       -0.12       +0.03       +27.5    0 / 0
2        1      -0.16       +0.07       -0.17       +0.05        -2.4    0 / 0
3        1      +0.02       -0.10       +0.03       -0.11       -17.1    0 / 0
4        1      +0.12       -0.19       +0.10       -0.19        -8.1    0 / 0
5        1      -0.29       +0.17       -0.29       +0.18       +12.9    0 / 0
6        1      -0.39       +0.04       -0.40       +0.05       +18.0    0 / 0
7        1      -0.27       +0.16       -0.28       +0.17       +16.0    0 / 0
8        1      +0.14       +0.06       +0.04       +0.04        -5.8    1 / 0
9        1      -0.02       -0.18       -0.07       +0.01        -0.9    1 / 1
10       1      +0.13       -0.26       +0.13       -0.25       +11.5    0 / 0
=======  =====  ==========  ==========  ==========  ==========  =======  ==========

Every point meets both bounds: ``count_err_pct`` lies within -0.80% to
+0.70% FS and ``err_pct`` within -0.63% to +0.79% FS. Seven runs moved a
key within the cycle once, among them the nominal run at -60% FS in the
+/-10 uA range, which the CI run of the same commit gave as well; the two
widest points (seeds 4 and 5 at +60% FS in the +/-2.5 uA range) are two
of them (design notes, section 1.11).

Mismatch samples at zero input (``make dc_mismatch``, second command,
``signoff sim`` at typical on the extracted array, commit 037b954) read the
count that chopping leaves, a dynamic figure. The table gives the
+/-2.5 uA range, with the count split at the chop edges and the crossings
of the register's outputs more than 5 ns after a rising edge, and the mean
of XP less XM over the run from 8.5 us on, read from the same waveforms.
Of the +/-10 uA range, the nominal run and samples 1 to 6 ended before the
command was stopped for lack of machine time.

=======  =====  ==========  ==========  ==========  ========  ========
Seed     RANGE  count_err   CHOP low    CHOP high   midcycle  XP - XM
                % FS        % FS        % FS                  mV
=======  =====  ==========  ==========  ==========  ========  ========
none     0      -0.070      +0.41       -0.62       0         -0.00
1        0      -0.026      +0.83       -0.92       0         -1.30
2        0      +0.010      +0.82       -0.80       0         -0.72
3        0      -0.074      +0.46       -0.39       2         -2.90
4        0      +0.078      +0.47       -0.48       0         -3.98
5        0      -0.177      +0.12       -0.40       0         +0.67
6        0      -0.955      -0.60       -1.30       0         +11.46
7        0      +1.259      +2.85       -0.28       3         -1.54
8        0      +0.253      +0.37       -0.05       0         -2.97
9        0      +0.083      -1.25       +1.55       0         -2.50
10       0      -0.149      +0.16       -0.56       1         +1.29
none     1      -0.099      -0.12       -0.05       0         +0.03
1        1      +0.055      +0.18       -0.07       1         -1.25
2        1      -0.040      -0.11       +0.02       0         -0.72
3        1      -0.018      +0.16       -0.15       0         -2.82
4        1      +0.047      +0.34       -0.27       0         -3.97
5        1      +0.117      +0.48       -0.28       1         +0.57
6        1      -0.433      -0.75       -0.09       0         +11.40
=======  =====  ==========  ==========  ==========  ========  ========

The ten samples of the +/-2.5 uA range give a sigma of 0.54% FS and a
mean of +0.03% FS, against 0.07% FS for six samples of commit 233bac7 on
the schematic (design notes, section 1.10). Samples 5, 6, 7, 8 and 10 lie
beyond the 0.1% FS aimed at, and samples 3, 7 and 10 moved keys within the
cycle, which design notes section 1.11 traces to the simulator. Sample 6
is the one whose virtual grounds sit far apart: each steered unit moves
the charge of its 0.2 pF output node across that offset on every round
trip, which a copy of the run with ammeters in the array put at 0.83% FS
of its -1.04% FS (design notes, section 1.10). The same ten samples run
with a 5 ns step limit gave a sigma of 0.38% FS (0.13% FS without sample 6)
and still moved a key in two of them (design notes, section 1.11).

The array was then redrawn with every steered net only over the rows that
hold its tiles (section 3.6, and design notes, section 1.10), which takes the count's slope against XP less XM
from -0.101 to -0.020% FS a mV without mismatch. The same command at
commit d39d619 (``signoff sim benches/mismatch.toml dc --corner typical
--at frac=0 --at hirange=0,1 --samples 10 --out
build/runs/dc_mismatch_zero -j 7``, extracted array) ran all 22 runs to
their end. The OTA's draws are those of the table above, as XP less XM
shows.

=======  =====  ==========  ==========  ==========  ========  ========
Seed     RANGE  count_err   CHOP low    CHOP high   midcycle  XP - XM
                % FS        % FS        % FS                  mV
=======  =====  ==========  ==========  ==========  ========  ========
none     0      -0.067      -0.36       +0.26       0         -0.00
1        0      +0.032      +0.52       -0.49       0         -1.25
2        0      -0.060      +1.08       -1.22       0         -0.72
3        0      -0.058      +0.56       -0.64       0         -2.84
4        0      +0.037      +0.24       -0.22       0         -3.94
5        0      -0.047      -0.08       -0.01       0         +0.68
6        0      -0.292      +0.01       -0.59       0         +11.44
7        0      -0.036      +1.04       -1.10       0         -1.57
8        0      +0.083      -0.14       +0.21       1         -2.99
9        0      -0.086      -1.30       +1.35       0         -2.42
10       0      +0.286      +0.01       +0.76       2         +1.33
none     1      -0.101      -0.13       -0.08       0         -0.01
1        1      -0.088      -0.16       -0.01       2         -1.26
2        1      -0.082      -0.23       +0.07       0         -0.72
3        1      -0.033      +0.18       -0.24       0         -2.82
4        1      -0.308      -0.21       -0.42       1         -3.92
5        1      -0.041      +0.22       -0.30       0         +0.64
6        1      -0.187      -0.51       +0.15       0         +11.43
7        1      -0.051      +0.03       -0.13       0         -1.47
8        1      -0.022      +0.02       -0.09       0         -2.99
9        1      -0.055      +0.30       -0.40       0         -2.47
10       1      +0.025      -0.40       +0.48       1         +1.31
=======  =====  ==========  ==========  ==========  ========  ========

The sigma of the ten samples is 0.14% FS in the +/-2.5 uA range (0.54%
before) and 0.09% FS in the +/-10 uA range, with means of -0.01% and
-0.08% FS. Four samples lie beyond the 0.1% FS aimed at. Sample 6 of
either range is the one whose OTA offset puts XP 11.4 mV above XM: -0.29%
and -0.19% FS, the slope times that offset. Sample 10 of the +/-2.5 uA
range (+0.29% FS) and sample 4 of the +/-10 uA range (-0.31% FS) moved
keys within the cycle, as samples 8 of the one range and 1 and 10 of the
other did with less effect; design notes section 1.11 traces such moves
to the simulator. Every sample without a mid-cycle change but sample 6
lies within +/-0.09% FS. ``signoff/pending`` lists the misses.

The OTA was then resized for a smaller input offset (section 3.2), and the
same command ran again on a copy of commit bcdd5f4 carrying that change
(the circuits of commit 6ff4979, ``--out build/runs/ota_dc_zero -j 5``),
all 22 runs to their end. The OTA's draws differ from those above because
its devices changed.

=======  =====  ==========  ==========  ==========  ========  ========
Seed     RANGE  count_err   CHOP low    CHOP high   midcycle  XP - XM
                % FS        % FS        % FS                  mV
=======  =====  ==========  ==========  ==========  ========  ========
none     0      -0.080      -0.55       +0.39       0         -0.00
1        0      -0.109      +0.75       -0.93       0         -0.00
2        0      -0.076      +1.30       -1.44       0         -0.19
3        0      -0.053      +0.28       -0.31       0         +0.14
4        0      -0.003      +0.36       -0.46       0         -1.15
5        0      +0.013      +0.08       -0.14       0         +0.13
6        0      -0.146      +0.04       -0.10       0         +2.35
7        0      +0.229      +1.65       -1.26       1         -0.32
8        0      +0.042      -0.42       +0.42       0         -1.02
9        0      -0.042      -1.01       +1.00       0         -1.19
10       0      -0.065      +0.38       -0.46       0         +0.59
none     1      -0.091      -0.06       -0.13       0         +0.04
1        1      -0.076      -0.12       -0.03       0         -0.04
2        1      -0.085      -0.21       +0.04       0         -0.19
3        1      -0.042      +0.10       -0.20       0         +0.09
4        1      +0.019      +0.45       -0.40       2         -1.15
5        1      -0.038      +0.23       -0.31       0         +0.17
6        1      -0.098      -0.37       +0.17       0         +2.35
7        1      -0.123      -0.04       -0.22       0         -0.27
8        1      +0.069      -0.02       +0.15       1         -1.06
9        1      -0.048      +0.34       -0.43       0         -1.19
10       1      -0.032      -0.38       +0.32       0         +0.59
=======  =====  ==========  ==========  ==========  ========  ========

The sigma of the ten samples is 0.099% FS in the +/-2.5 uA range and
0.054% FS in the +/-10 uA range (0.14 and 0.09% FS before), with means of
-0.02% and -0.05% FS, and XP less XM now lies within -1.2 to +2.4 mV.
Samples 1, 6 and 7 of the +/-2.5 uA range and 7 of the +/-10 uA range lie
beyond the 0.1% FS aimed at. Sample 7 of the former moved a key within the
cycle (+0.23% FS), as samples 4 and 8 of the latter did with less effect,
and the others lie close to the nominal runs' -0.08 and -0.09% FS, the
residue of the state read at the window's ends (design notes, section 1.9).
``signoff/pending`` lists the misses.

With 20 settling cycles in ``dc`` (commit 9ae6c63, the resized OTA), both
commands ran again on a clean clone of that commit (``signoff sim
benches/mismatch.toml dc --corner typical --at frac=0.6,-0.6 --at
hirange=0,1 -j 5`` and the same at ``--at frac=0 --samples 10``, extracted
array), all 66 runs to their end, on six cores beside the two-core CI run
of section 5.6. The first table gives the +/-60% FS points.

=======  =====  ==========  ==========  ==========  ==========  =======  ==========
Seed     RANGE  count_err   count_err   err_pct     err_pct     xcm_mv   midcycle
                +60% FS     -60% FS     +60% FS     -60% FS     +60% FS  +60 / -60
=======  =====  ==========  ==========  ==========  ==========  =======  ==========
none     0           -0.11       +0.01       -0.14       +0.08     +4.7  0 / 0
1        0           -0.22       +0.12       -0.17       +0.08    +27.9  0 / 0
2        0           -0.16       +0.24       -0.23       +0.20     -3.6  1 / 0
3        0           -0.10       +0.03       -0.13       +0.01    -17.6  0 / 0
4        0           +0.27       -0.08       +0.25       -0.24     -7.3  0 / 2
5        0           -0.23       +0.20       -0.24       +0.18    +13.3  0 / 0
6        0           -0.24       +0.06       -0.28       +0.12    +17.9  0 / 0
7        0           -0.21       +0.25       -0.32       +0.27    +15.6  1 / 0
8        0           -0.17       +0.14       -0.21       +0.16     -4.5  0 / 0
9        0           -0.27       +0.14       -0.23       +0.18     -1.5  0 / 0
10       0           +0.26       -0.42       +0.28       -0.36    +11.5  0 / 0
none     1           -0.12       +0.00       -0.12       -0.02     +5.3  0 / 0
1        1           -0.14       -0.01       -0.12       -0.03    +27.5  0 / 0
2        1           -0.18       +0.16       -0.18       +0.05     -2.4  0 / 2
3        1           +0.01       -0.12       +0.01       -0.12    -17.1  0 / 0
4        1           +0.08       -0.21       +0.02       -0.20     -8.1  0 / 0
5        1           -0.29       +0.18       -0.28       +0.18    +12.9  0 / 0
6        1           -0.28       +0.11       -0.29       +0.12    +18.0  0 / 0
7        1           -0.29       +0.15       -0.29       +0.15    +16.0  0 / 0
8        1           -0.16       +0.03       -0.17       +0.04     -6.0  0 / 0
9        1           -0.16       +0.05       -0.16       +0.06     -1.0  0 / 0
10       1           +0.14       -0.25       +0.12       -0.24    +11.5  0 / 0
=======  =====  ==========  ==========  ==========  ==========  =======  ==========

Every point meets both bounds: ``count_err_pct`` lies within -0.42% to
+0.27% FS (-0.80% to +0.70% FS at commit d39d619, before the OTA was
resized) and ``err_pct`` within -0.36% to +0.28% FS. Four of the 44 runs
moved a key within the cycle (six crossings), against seven of 44 at
commit d39d619. The second table gives the zero-input points.

=======  =====  ==========  ==========  ==========  ========
Seed     RANGE  count_err   CHOP low    CHOP high   midcycle
                % FS        % FS        % FS
=======  =====  ==========  ==========  ==========  ========
none     0          -0.065       -0.47       +0.34         0
1        0          -0.115       +0.70       -0.91         0
2        0          +0.003       +1.21       -1.38         0
3        0          -0.016       +0.26       -0.32         0
4        0          +0.031       +0.53       -0.37         0
5        0          -0.024       +0.04       -0.13         0
6        0          -0.074       -0.10       -0.19         0
7        0          +0.152       +1.60       -1.20         1
8        0          -0.008       -0.42       +0.56         0
9        0          -0.029       -0.92       +0.89         0
10       0          +0.005       +0.39       -0.44         0
none     1          -0.083       -0.06       -0.11         0
1        1          -0.085       -0.12       -0.03         0
2        1          -0.074       -0.22       +0.05         0
3        1          -0.034       +0.10       -0.18         0
4        1          +0.020       +0.45       -0.40         2
5        1          -0.039       +0.23       -0.31         0
6        1          -0.103       -0.38       +0.18         0
7        1          -0.132       -0.06       -0.20         0
8        1          +0.043       -0.04       +0.13         1
9        1          -0.063       +0.34       -0.45         0
10       1          -0.034       -0.38       +0.33         0
=======  =====  ==========  ==========  ==========  ========

The sigma of the ten samples is 0.070% FS in the +/-2.5 uA range and
0.053% FS in the +/-10 uA range (0.099 and 0.054% FS with 40 settling
cycles), with means of -0.01% and -0.05% FS. Samples 1 and 7 of the
+/-2.5 uA range (-0.115 and +0.152% FS) and 6 and 7 of the +/-10 uA range
(-0.103 and -0.132% FS) lie beyond the 0.1% FS aimed at. Three of the 22
runs moved keys within the cycle (sample 7 of the one range, samples 4 and
8 of the other), as three did with 40 settling cycles. The 66 runs give 7
runs with such an event against 10 in the last recorded runs (7 of 44 at
+/-60% FS at commit d39d619 and 3 of 22 at zero input with the resized
OTA), so the shorter settling did not make the events more frequent. ``signoff/pending`` lists
the misses.

5.8 Model SNDR
--------------

``sndr`` builds the model at its corner and range from the block
simulations of section 3.7, drives it with a -3 dBFS sine at 1006.13 Hz (bin
211 of 2^20, coherent), injects the ``.noise`` estimate of the in-band
noise, and drops the first 1000 codes. The spectrum takes the 4-term
Blackman-Harris window over the 1 048 576 codes. Bins 0 to 4 count as DC, the
tone's bin and four either side as signal, and every other bin up to 10 kHz
(bin 2097) as noise and distortion. A tone read more than 0.5 dB off
-3 dBFS, or turned in sign, stops the bench. The model runs chopped, but its
array currents are the same in both chop states without mismatch and its
noise is one white source of the in-band power, so chopping does not change
the figure yet. The model holds the code register's clock of delay. The
table gives the figures of the CI run at commit d571cfb. The noise density is that of Id, referred from
``.noise`` of the array, bias, input common-mode loop, OTA, transconductor
and mirrors, and is an estimate, because ngspice's devices are silent in
transient.

=========  =====  ==========  ==============  ===========  ==================
Corner     RANGE  SNDR dB     Stretch 74 dB   Noise dBFS   Noise pA/rtHz (Id)
=========  =====  ==========  ==============  ===========  ==================
typical    0      67.22       missed          -70.23       4.79
typical    1      71.27                       -74.28       9.57
slow_cold  0      66.81       missed          -69.81       5.02
slow_cold  1      70.92                       -73.93       10.03
fast_hot   0      67.75       missed          -70.76       4.67
fast_hot   1      72.28                       -75.29       9.33
=========  =====  ==========  ==============  ===========  ==================

Every point meets ``model_sndr`` (66 dB), and the stretch row of the
+/-2.5 uA range is missed by about 7 dB at every corner. Against the CI run
at commit 4c1f2f9, before the code register, the points moved by -0.42 to
+0.29 dB, within the spread that the model's quantization pattern gives
(six noise seeds spread over 0.3 dB), so the added clock of delay costs no
measurable SNDR. The in-band noise of
the array's units sets the figure. At typical the Id noise density is
31 pA/rtHz at 10 Hz, 11.7 pA/rtHz at 100 Hz, 4.9 pA/rtHz at 1 kHz and
3.3 pA/rtHz at 5 kHz, so flicker noise dominates the band. The +/-10 uA
range gains about 4.4 dB because its units carry four sub-units each, whose
noise adds in power while the full scale grows four times. Six named noise seeds
at typical in the +/-2.5 uA range (``make sndr_seeds``, commit 3c2e955)
gave 67.27 to 67.55 dB, so the figure repeats within 0.3 dB. Without noise
the model gives 74.5 dB at slow_cold, set by a third harmonic near
-78 dBFS from the bend of the ring curve (section 5.3).

The spectrum at the worst corner is shown below, drawn by
``doc/plots/spectrum.py`` from the ``sndr`` runs of the CI run at commit
6ff4979.

.. image:: spectrum.png
   :width: 90%

``make loop_margin`` (commit 037b954) runs ``sndr`` at typical in the
+/-2.5 uA range with Cint divided by a factor, which raises g by that
factor from 0.336, to show the margin that the code register's clock of
delay leaves. The table gives the figures.

======  =====  =======
Factor  g      SNDR dB
======  =====  =======
1.0     0.34   67.22
2.4     0.81   65.81
2.6     0.87   64.34
3.0     1.01   62.64
======  =====  =======

The SNDR falls by 1.4 dB at g = 0.81, near the 0.83 where the loop's linear
poles reach the unit circle (section 5.3), and then degrades gradually up
to g = 1.01 without the loop losing its tone. Why the nonlinear loop stays
bounded beyond the linear limit was not traced. The highest g of the
corners and crossings, 0.452, lies well inside this range.

The OTA's loop fell short of the plan's targets (unity-gain frequency of
2.4 to 7.6 MHz against 15 MHz, DC gain of 52.8 to 55 dB against 60 dB,
before the resize of section 3.2 brought the gain to about 60 dB), so
its effect was measured with the model at the worst corner. ``make
ota_compare`` (commit 3c2e955) ran ``sndr`` at slow_cold with the measured
OTA and with an ideal one (120 dB, 1 GHz) in its place, with the same noise
seed, and once more in the +/-2.5 uA range without the injected noise.

=========  =====  ========  ================  =============
Corner     RANGE  Noise     Measured OTA dB   Ideal OTA dB
=========  =====  ========  ================  =============
slow_cold  0      injected  67.01             66.96
slow_cold  1      injected  71.26             71.22
slow_cold  0      none      74.45             74.26
=========  =====  ========  ================  =============

The OTA's figures move the SNDR by 0.05 dB with the noise and by 0.2 dB
without it, so the plan's targets for the OTA's gain and unity-gain
frequency are not needed for the specification and were dropped.

5.9 Digital top
---------------

``logic`` runs the digital top (decimator and chop generator) in Icarus,
with CHOP fed back into the model, on the model's codes at the nominal
parameters (``model/nominal.params``, typical), in the +/-2.5 uA range at DC
inputs of 0, +/-60% and +/-110% FS (a mean code of +/-0.55), then a 1 kHz
sine at 90% FS, a switch to the +/-10 uA range and back, and a second
instance fed with direct runs of +1 and -1. Every word is checked against a
direct convolution of the recorded codes with the 748-tap kernel. Reset is
asserted twice while running, once for seven edges and once for less than a
clock period, and every bit of ``word``, ``valid`` and ``chop`` is checked
for X or Z at each edge after each release. At every edge CHOP must equal
the phase of section 3.8, which checks both its 50-clock period and its fall
at every word boundary, and every edge that differs counts as a mismatch.
The CI run at commit d571cfb gave 0 mismatches in 266 words and 0 unknown
bits. The direct runs reach exactly
+/-15 625 000, and the model's words reach -8 558 543 to +8 557 846.

``flow`` takes the digital top through OpenROAD-flow-scripts on sky130hd at
5 MHz, with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners, and times the routed design one corner at a time with the
flow's extracted SPEF and a 5% derate on cells and nets. D1 and D0 are
budgeted 2.0 ns late and 0 ns early after the clock. They come from the
channel's code register, whose outputs switch 0.36 to 0.82 ns after the
channel's clock tree over the corners (``key_delay_ns`` of ``converter``),
behind one clock buffer; before the register the path through the
converters' flip-flops and the decode gates took 1.53 ns at ss and 0.39 ns
at ff. CHOP drives the array's
decode cells through about 200 um of wire (0.045 pF in all) and must reach
them within the first 20 ns of the period, so it is budgeted 180 ns late
and 0 ns early, and it sets the worst setup path. The table gives the
figures of the CI run at commit d571cfb.

=====================================  =================
Figure                                 Value
=====================================  =================
Cells (185 flip-flops)                 1767
Die                                    177.69 x 177.69 um
Setup slack, slow                      18.010 ns
Hold slack, slow                       0.392 ns
Setup slack, fast                      19.301 ns
Hold slack, fast                       0.123 ns
Router DRC, antenna, unrouted          0, 0, 0
KLayout DRC of the GDS (kit deck)      0
=====================================  =================

The -40 C Liberty files give the least hold slack of the kit's slow and fast
sets (0.153 ns at ff, 100 C). One SPEF at the nominal RC is used at both
corners.

