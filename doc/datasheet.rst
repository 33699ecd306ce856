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

4. Simulation settings
======================

The channel decks (``benches/dc.sp``, ``benches/power.sp``) run with device
bypass and ``reltol=3e-3``, and mark the simulator's time with breakpoints
just after each rising clock edge. Section 1 of the design notes gives the
reasons.
