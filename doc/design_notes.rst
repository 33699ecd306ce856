======================
meeqsense design notes
======================

Each design failure met on the way is kept here with its cause and its
fix. Figures name the bench and corner that made them; all come from the
schematic.

1. Channel and benches
======================

1.1 Lost counts in the converter
--------------------------------

A probe of two converters and the keys, fed by square waves of known
frequency, counted 109 changes where 112 were due. The second sampler of a
converter took the first sampler's new state at the same clock edge. The
race is numerical: with steps of up to 20 ns the simulator crossed the
clock edge in one step, and runs with a 2 ns limit or ``trtol=1`` counted
every change. Tighter settings cost a factor of two in run time, so the
channel decks place breakpoints just after each rising clock edge instead
(a bench source that only marks time). With the marks the probe counted 112
and 88 of 112 and 88 at ``reltol=3e-3``.

1.2 Channel run time
--------------------

The first whole-channel run took about 13 s of CPU a simulated microsecond
at typical (``trtol=1``), or about 19 minutes for the 440 cycles of ``dc``.
Nearly all of it was device evaluation, driven by the ten slow edges of each
ring every period. Three settings were tried on the whole run:

1. ``trtol=1``: about 19 minutes (estimated from a 5 us probe).
2. Device bypass, ``reltol=3e-3`` and the breakpoint marks: 374 s alone at
   typical, with ``err_pct`` within 0.12% FS of a run at ``reltol=1e-3``
   without bypass. These settings are in use.
3. ``reltol=5e-3`` and ``chgtol=1e-13`` on top: 18% fewer iterations on a
   10 us probe, but the four typical ``dc`` points moved by up to 0.33% FS
   (0.76% FS at -60% FS in the +/-2.5 uA range, against 0.43%), so it was
   not taken.

The run stays above the plan's 6 minutes and is listed as open.

1.3 DAC full scale low
----------------------

The first channel runs at typical gave a gain error near +1.9% (mean code
0.3056 for +60% FS in the +/-2.5 uA range, ``dc`` at typical). The DAC's
units copy the 2.5 uA that ``bias`` sources into the array's NMOS reference,
and that output was 1.8% low (2.455 uA): the mirror that feeds the bias
block's PMOS master had been drawn 2% narrow to offset a Vds error that the
longer L of the same mirror had already removed. With equal widths the output
is 2.49, 2.51 and 2.53 uA at slow_cold, typical and fast_hot.

2. Integrator, OTA and bias
===========================

2.1 Stuck state with both stages off
------------------------------------

With the inputs near VSS, as at power-up and while reset ties them to the
outputs, the input pair and the output PMOS were off while fixed
second-stage sinks held the outputs low. The first version failed this way
at slow_cold. The CMFB now sets the sinks, which turn off when the outputs
are low, and a 0.16 uA bleed on each first-stage node keeps the output PMOS
conducting so that the outputs rise.

2.2 Reset of idle units pulled VCM
----------------------------------

Resetting an idle unit shorts the output to its VCM-held plate. This
defeated the CMFB and let the output stage pull the divider to 0.76 V in the
+/-2.5 uA range. Switched units are now reset only while RANGE is high, which
takes a kit NOR gate and an inverter.

2.3 Idle units and VCM in the CMFB loop
---------------------------------------

Breaking the CMFB loop at the sense node alone left the path from the outputs
through the idle units into VCM and the CMFB reference closed. It formed a
positive loop, and the measured loop gain showed a rising phase and no valid
margin. The loop is now opened at both inputs of the CMFB pair, so that the
path through the idle units into VCM is part of the measured loop. VCM is
decoupled by 59 pF of lvt MOS capacitance, as the second review asked
(section SR2 of the design review), and ``cm_pm_deg`` is 110 degrees at
typical in the +/-2.5 uA range with the idle units connected.

2.4 Ill-conditioned AC matrix
-----------------------------

Break elements of 1 GH and 1 F with a sweep to 1 GHz gave noise-like loop
gains above 1 MHz in some copies. 100 H, 1 uF and a sweep to 200 MHz give the
same margins where the old runs were clean.

2.5 Bias output error at fast_hot
---------------------------------

The uncascoded NMOS copy that feeds the PMOS master sits at a higher Vds than
the reference diode, and the sourced outputs were up to 3.4% high at
fast_hot. The NMOS mirror length went from 4 um to 8 um (see also 1.3).

3. DAC array and input common-mode loop
=======================================

3.1 PMOS cascodes and switches
------------------------------

The kit's pfet_01v8 shows a |Vt| of 1.06 V at typical and 1.17 V at slow_cold
for long channels, so a PMOS cascode gate would have to sit below VSS at
1.62 V, and a PMOS switch with 0.81 V on its source does not turn on. The
cascodes and switches are lvt; the matched sources stay pfet_01v8.

3.2 Sense pairs without headroom
--------------------------------

The first input common-mode amplifier used pfet_01v8_lvt pairs, whose tails
kept only 0.15 V at slow_cold. The tail current fell and the loop settled
70 mV below VCM. The pairs are now NMOS lvt with 0.3 V on their tails.

3.3 Half-width tails
--------------------

Tails drawn at W = 1 um to carry half the current of the W = 2 um bias
devices gave 13% less than half, and the loop settled 19 mV above VCM. The
tails are now full bias devices.

3.4 Offset against the stretch row
----------------------------------

Sub-units of 192 um2 (PMOS) and 102 um2 (NMOS) gave 1.03% FS offset sigma in
``offset`` at typical, missing the 1% stretch row. With 300 um2 and
160 um2 it is 0.84%. The heavier PREF line then cut the +/-10 uA range's
input common-mode margin to 55 degrees, until the degeneration of the sense
pairs was lengthened from 75 um to 130 um.

3.5 False operating point
-------------------------

An ideal 10 uA source pulling on PREF without a parallel resistor gave an
operating point with PREF at -950 V at slow_cold. The block benches keep
20 Mohm across every bias source and check the operating point before they
print a figure.

4. Quantizer path
=================

4.1 Supply dependence of f0
---------------------------

A ring starved from VDD runs near I/(5 C VDD), so 1.62 V with low capacitors
would have given about 1.54 MHz and a clamp above half the clock (second
review, SR1). The ring is now fed at its lower rail by the control current,
which lets its own devices set the swing (about 1.2 V). f0 moves by 3%
between 1.62 V and 1.98 V at a fixed corner (``ico_span``).

4.2 Capacitor type of the ring
------------------------------

MIM loads move by +11.5% and -11% with the capacitor corner, most of the f0
budget. NMOS loads to the ring's rail alone gave f0 low at slow_cold (-11%)
and high at fast_hot (+9%), and NMOS loads to VSS alone gave the opposite
sign of supply dependence. A 2:1 area split between the two keeps every
corner and crossing within 7%.

4.3 Mirror input too low
------------------------

With regular PMOS devices the mirror's input sat 1.4 V below VDD, and near
0 V at slow_cold, which left no room for the transconductor's drains. The
mirror devices are now wide lvt devices, and the cascodes wide lvt devices
in deep weak inversion.

4.4 Mirror ratio
----------------

With short cascodes (L = 0.5 um) the ratio was 3% high at fast_hot and 1 uA.
Cascodes of W = 96 um, L = 2 um and mirror devices of W = 8 um, L = 4 um
hold it within 0.8%.

4.5 Transconductor tails in triode
----------------------------------

At slow_cold the pair's sources sit near 0.23 V and the tail units lost 3%
of their current against the diode at 0.65 V, and a longer L did not help.
An lvt device now lifts the diode only to about 0.2 V, with matching
cascodes on the fixed sinks, and I0 varies by less than 2% over the
corners.

4.6 Slow start from mid-rail
----------------------------

With five equal stages released at VDD/2 on every node, the ring took more
than two periods to leave its balance point at slow_cold (2.7 periods at
7.5 uA, and no start within 17 us at 2.5 uA). The pull-down of stage 5 was
widened to 3 um, which skews its trip point, and the worst start in
``ico_start`` is now 0.68 periods.
