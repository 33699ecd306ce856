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

Device bypass was later dropped (section 1.5), which cost about 15% of run
time, and a fourth setting was taken:

4. The KLU sparse solver in place of the default one: a 16 us probe of the
   channel at typical took 58.7 s of CPU against 83.0 s, the two run side by
   side. KLU changes only the rounding of each solution, and the figures it
   gives differ from the default solver's by no more than the scatter of
   section 1.7.

Section 5.5 of the datasheet gives the run time with these settings.

1.7 Scatter of the 400-cycle mean
---------------------------------

The triangular mean of 400 codes depends on where the loop's slow state
wander falls in the window. Its error is about twice the difference of the
mean integrator state between the two halves of the window, divided by 400.
At typical, -60% FS, +/-2.5 uA range (schematic), five runs that differ only
in rounding gave ``err_pct`` of 0.36 (``reltol=3e-3``), 1.23
(``reltol=1e-3``), 0.39 (``reltol=5e-4``), 0.56 (``reltol=3e-3`` with KLU)
and 0.18 (``reltol=1e-3`` with KLU). The code streams agree up to cycle 34
(cycle 160 for the KLU run at ``reltol=3e-3``) and then take different but
equally valid paths, and the integrator state of the 1.23% run wandered to
3.5 codes against 2.4 to 3.0 codes in the others.
The plain mean was exactly -0.3 in every run. A single ``dc`` figure
therefore carries a scatter of about +/-0.5% FS at this point, which is ten
times the 0.05% FS of the plan's behavioural runs. The DC rows leave room
for it, and the tolerance check of section 4 of the datasheet is read
against it.

1.8 Charge balance beside the 400-cycle figure
----------------------------------------------

The triangular figure cannot judge a chopped offset below its own rounding
scatter, so ``dc`` also prints ``count_err_pct``, the plain sum of the
counted codes corrected by the change of the integrator state across the
window (section 3 of the plan). The table gives both from the 18 ``dc``
runs of the CI run at commit 4c1f2f9 (extracted array), in % FS.

=========  =======  ===============  ===============  ===============
Corner     RANGE    +60% FS          0                -60% FS
                    err / count      err / count      err / count
=========  =======  ===============  ===============  ===============
typical    0        -0.45 / -0.37    -0.19 / -0.22    +0.18 / +0.41
typical    1        -0.19 / -0.22    -0.21 / -0.18    +0.07 / +0.07
slow_cold  0        -0.32 / -0.45    -0.16 / -0.34    +0.17 / +0.17
slow_cold  1        -0.36 / -0.17    +0.56 / +0.64    +0.05 / +0.05
fast_hot   0        -0.40 / -0.37    -0.19 / -0.03    +0.12 / +0.10
fast_hot   1        -0.45 / -0.43    -0.08 / -0.05    +0.12 / +0.32
=========  =======  ===============  ===============  ===============

The two differ by up to 0.23% FS, the rounding that the charge balance
removes. A plain mean of 400 codes resolves only 0.5% FS, and the
triangular window brings that down to a few tenths. The charge balance
shows the loop's own gain error at +/-60% FS (-0.2% to -0.45% in full
scale). The zero-input residue of up to 0.64% FS (slow_cold, +/-10 uA
range) came from codes that moved within the clock period and from the
skew of the key drivers, and section 1.9 gives the cause, the fix and the
figures after it.

1.9 Codes that moved within the cycle
-------------------------------------

The keys and D1, D0 were decoded straight from the converters' first
samplers. Read cycle by cycle, the ``dc`` waveforms of the CI run at commit
233bac7 showed D1 or D0 crossing mid-rail more than 20 ns after a rising
edge in 11 of the 18 runs, 1 to 9 times a run. At zero input, slow_cold,
+/-10 uA range, exactly three cycles left a residue of the charge balance
above 0.15 code (+0.46 to +0.47 code each), each holding such a change,
and those three made the whole 0.64% FS of that run. A sampler followed the
ring's output edge once while the clock was high and steady, with the
simulator crossing the edge in one step of about 18 ns, and once just after
the falling clock edge. Whatever moved the sampler moved the DAC's charge
for the rest of the cycle while the count kept the code read at mid-cycle,
and a 2 ns step limit still left two such changes in 400 cycles.

A second, smaller error came from the key drivers. KAP and KBP came from
``mux2_1`` and KAM and KBM from ``mux2i_1``, whose fall delays from S differ
by about 0.2 ns at typical and 0.65 ns at slow_cold, so a unit leaving XP
switched later than one leaving XM and every round trip left a little
charge on XP, about -0.1% FS at typical and -0.3% FS at slow_cold at zero
input.

The fix is by construction. D1, D0 and the four keys now come from six
identical ``sky130_fd_sc_hd__dfrbp_2`` flip-flops on the channel's clock
tree, so a late or spurious flip of a sampler changes only the code of the
next edge, for the DAC and the count alike, and every key edge has the same
driver and load. The register adds one clock of delay in the loop (datasheet,
section 5.3). The level shifter's pull-down went from 1.25 uA to 10 uA. On
a 0.05 ns step the ring output then rises in 1.8 ns and falls in 0.5 ns at
typical, against 2.3 and 0.8 ns before. In the channel decks the simulator
still crosses a ring edge in one step of up to 20 ns, so the waveforms show
edges of up to a step whatever the circuit, and the register is what makes
the count exact.

The converter bench (``converter``) runs the quantizer path of the channel
at the channel's own step settings for 1000 cycles, with the rings near f0,
detuned both ways and at both clamps, and ring edges within 0.03 to 1.1 ns
of both clock edges. The table compares the figures before and after.
Before is the channel's ``dc`` at commit 233bac7 as read above, and after is
``signoff sim ... converter`` and ``signoff sim ... dc`` at zero input at
commit 037b954.

==========================================  ====================  ========================
Figure                                      Before                After
==========================================  ====================  ========================
D1, D0 or a key crossing more than 5 ns     1 to 9 in 11 of       0 in every run
after a rising edge                         18 ``dc`` runs        (``dc``, ``converter``)
Key skew, leaving XP less leaving XM        about 0.2 ns (typ.)   -0.0003 to +0.0001 ns
``count_err_pct`` at zero input, typical    -0.22 / -0.18         -0.07 / -0.10
(+/-2.5 / +/-10 uA range), % FS
Same, slow_cold                             -0.34 / +0.64         -0.11 / -0.03
Same, fast_hot                              -0.03 / -0.05         -0.14 / -0.02
==========================================  ====================  ========================

What is left at zero input is the state read at the ends of the window.
The integrator state is read from the voltage across Cint at two edges, and
up to about 0.18 code of charge is still moving between Cint, the virtual
grounds and the array's nodes at that moment, which over 400 cycles is up
to about 0.09% FS. Split at the chop edges into eight CHOP-low and seven
CHOP-high windows, the same reading gives figures that scatter by up to
+/-0.6% FS between the two states in a run without mismatch, so the count
per chop state (``count_low_pct``, ``count_high_pct``) is a tracing aid and
no row holds it.

Runs with mismatch still moved keys within the cycle. In sample 3 of
``make dc_mismatch`` at zero input in the +/-2.5 uA range, KBP and KBM
changed together 114.6 ns after the rising edge of cycle 33, 14.6 ns after
the falling clock edge, and D1 and D0 did not (``midcycle_changes`` of 2),
and samples 7 and 10 moved single keys (section 1.10). The runs save
neither the converters' outputs nor the register's inputs and internal
nodes, so the cause was not traced, and ``signoff/pending`` lists it.
Every run without mismatch, of ``dc`` at each corner, input and range and of
``converter`` at each corner, held 0.

The converter bench also counts each converter's changes against its
ring's own edges. At typical and slow_cold a first sampler still followed
its input at the falling clock edge in the simulation, once in 1000 cycles,
where a ring edge met that clock edge. The change it had taken at the
rising edge was undone before the register's edge, so that change and the
ring's next one were both lost (2 counts at typical and at slow_cold, none
at fast_hot). With the register the DAC and the count lose the same code,
so the charge balance holds, and the loss acts as a phase error of one
ring, which the loop shapes like its quantization error.

1.10 Offset left in the chopped count
-------------------------------------

Six mismatch samples of ``dc`` at zero input, typical, +/-2.5 uA range, on
the schematic, had given ``count_err_pct`` from -1.00 to +0.53% FS at
commit 233bac7, and sample 6 read about -1% FS in both chop states. A rerun
of the same command on the same commit (``signoff sim benches/mismatch.toml
dc --corner typical --at frac=0 --at hirange=0 --samples 6 --schematic``)
gave +0.13% FS without mismatch and +0.19 to +0.40% FS for samples 1 to 6
(sigma 0.07% FS), sample 6 at +0.40%. The figures differ from run to run
because the residue depends on the loop's path, as below.

A copy of the array with a zero-volt ammeter on each of its 58 switches and
keys, run in a copy of the ``dc`` deck with the same seeds, closed the charge
balance to within 0.005% FS and split the charge by group. That copy and
its reading scripts served this trace only and are not kept in the
project. The static
groups (the chopped units, the parked sub-units with the dump node, and the
chop edges) left under 0.01% FS once both chop states were averaged, in
the nominal run and in samples 1, 3 and 6. The rest was in the keys, in two
parts. Every key transition left a fixed charge, about +9 fC for a unit
moving from XM to XP and -8 fC back, so each round trip left +0.6 to
+1.4 fC and 375 cycles about +0.19 to +0.24% FS, alike with and without
mismatch and in both chop states. At a gate level of 1.3 V neither key of a
unit conducted for about 240 ps on the way to XP (``mux2i_1`` falling,
``mux2_1`` rising) against 90 to 100 ps on the way to XM, which is the skew
of section 1.9. On top came one to three cycles a run in which a
converter's first sampler flipped 70 to 120 ns after the edge, while the
simulator took steps of 15 to 20 ns, so the DAC held one code for part of
the cycle and the count read another, each worth +/-0.1 to 0.5% FS of a
400-cycle count. These carry the run-to-run scatter.

Both parts are those of section 1.9. A stand-in for the code register (six
``dfrbp_1`` with ``buf_2`` key drivers, in a copy of the same run) gave
+0.001% FS without mismatch and -0.016 to +0.048% FS for samples 1 to 6
(sigma 0.025% FS), with +8.3 and -8.3 fC per key transition in the two
directions.

The channel as built did not repeat that. Ten samples of ``make
dc_mismatch`` at zero input in the +/-2.5 uA range (extracted array,
``dfrbp_2`` keys, commit 037b954) gave a sigma of 0.54% FS, from -0.96% FS
(sample 6) to +1.26% FS (sample 7), and five samples lie beyond 0.1% FS.
The seeds draw other values on the extracted array than on the schematic,
so the two sets cannot be compared point by point. Three of the ten runs
moved a single key within the cycle, with no clock edge near: KAM at 23 and
77 ns after its edge in sample 7 (and KBM at 72 ns), KBM at 51 ns in
sample 10 and the pair KBP, KBM in sample 3 (section 1.9). A register
flip-flop whose clock is steady should not change, so a latch of the
register lost its state in the simulation, and sample 7's +1.26% FS holds
three such cycles. Sample 6, at -0.96% FS (-0.60 with CHOP low, -1.30 with
CHOP high), moved nothing within the cycle, so a residue of about 1% FS that
chopping does not remove is still left in some samples. Section 1.11
traces the keys that moved to the simulator.

The residue of sample 6 was traced in a copy of its deck (commit 037b954,
extracted array, the same seed) with a zero-volt ammeter on each of the
four keys and one on all the other devices of the array at XP, and one at
XM, whose currents were integrated over each cycle. That run read -1.04% FS
(CHOP low -0.90, high -1.19) and, like the full run, no key moved within
the cycle. The codes summed to -2, while the keys' differential charge came
to -0.34 pC against the -2.01 pC that two codes stand for. In the cycles
where a unit stayed on one side it carried 501.6 to 501.8 fC, on either
side. In the cycles where it arrived on XP it drew 2.5 fC (unit A) and
1.6 fC (unit B) more from XP, and where it arrived on XM it drew 2.8 and
2.0 fC less from XM. The sign follows the voltage between the two virtual
grounds: in sample 6, XP sat 11.46 mV above XM over the whole run, the
input offset of the integrator's OTA with that sample's mismatch. The
unit's output node (``unit_a``, ``unit_b``) carries 173 fF of extracted
capacitance, 82 fF of it to ``na_hi`` and 33 fF to VSS along its wire, and
about 0.2 pF with its devices' own, so a unit that moves from XM to XP
takes 0.2 pF times 11.46 mV, about 2.3 fC,
from XP, and gives as much back into its sink when it moves the other way.
Over 365 round trips of the two units that is 0.84% FS, against the 0.83%
FS by which the keys' charge missed the codes. The other array devices
added 0.21% FS that CHOP did not reverse (0.05 with CHOP low, 0.37 with
CHOP high); the chop switches' own nodes, moved between XP and XM at each
chop edge, would give part of it in the same way, but that part was not
split further. Neither CHOP nor the A and B rotation touches the offset between
XP and XM, so the error stays in the count.

Read across the ten zero-input samples, the count follows the same offset:
XP less XM is +11.46 mV in sample 6 and within -4.0 to +1.3 mV in the
others, and the samples without a mid-cycle change lie within about 0.25%
FS of -0.08% FS a mV (samples 8 and 4: -2.97 and -3.98 mV, +0.25 and
+0.08% FS). The mend is therefore in the steered units' output node and the
integrator's offset: a short ``unit_a`` and ``unit_b`` wire beside the
keys, an OTA input offset several times smaller, or keys that hold the unit
node at a fixed voltage (switches working as cascodes) so that it no longer
follows XP or XM. The first is built, as below.

The slope was then measured without mismatch, in copies of the nominal
``dc`` deck (typical, zero input, +/-2.5 uA range) whose integrator has a
5 mV source in series with the OTA's XP input, so that the loop holds XP
5.0 mV below XM. That source and the copies served this trace only and are
not in the project. The count moved as follows.

==============================================  =========  =========  =========
Array in the deck                               count at   count at   slope
                                                0 mV       -5 mV      % FS/mV
                                                % FS       % FS
==============================================  =========  =========  =========
Schematic, no wiring                            -0.028     +0.014     -0.008
Extracted, every track over every row           -0.070     +0.433     -0.101
  (commit 19a0434)
Extracted, key nets alone shortened and         -0.112     +0.135     -0.049
  sub-unit 1 of A moved
The same, idle range switches of the            -0.133     +0.109     -0.048
  integrator removed
Extracted, every steered net shortened          -0.067     +0.034     -0.020
  (commit d39d619)
==============================================  =========  =========  =========

So almost all of the slope came from the array's wiring, and the idle
range switches of the integrator, whose leakage runs from XP and XM to
VCM, add nothing to it. Shortening ``unit_a`` and ``unit_b`` (173.5 and
164.3 fF of wiring down to 24.2 and 25.2 fF) halved it. The other half
came from the chopped units' own nodes, which every chop edge moves from
one side to the other in the same way, 16 times in 400 cycles; their
tracks had run over every row of their block whether or not a tile of
theirs sat in it, 164 to 221 fF each. The layout script now draws every
track but PREF and NREF only over the rows that hold its tiles, from the
westmost such tile to its strap, and every such strap only between its
lowest and highest via, and it puts sub-unit 1 of A in the top row beside
A's key stage (its place in the high-range centroid is unchanged). The
steered nodes then carry 23 to 80 fF, the slope falls to -0.020% FS a mV,
and the array still passes signoff's DRC, LVS and extraction checks
(``signoff run signoff/dac_array.toml --only drc,lvs,pex``).

With it the ten zero-input samples of ``make dc_mismatch`` (second
command, ``signoff sim`` at commit d39d619, extracted array) gave a
sigma of 0.14% FS in the +/-2.5 uA range, against 0.54% FS before
(datasheet, section 5.7); the draws of the OTA are the same as before
(XP less XM within 0.06 mV of the earlier runs). Sample 6 reads -0.29% FS
(-0.96% before) at +11.44 mV, the slope times that offset, and sample 10
reads +0.29% FS with two keys moved within the cycle (section 1.11); every
other sample lies within +/-0.09% FS. What is left is the OTA's offset
itself: 30 samples of the OTA alone in unity feedback at typical (a deck
of this trace, not kept) gave a sigma of 3.23 mV, 2.91 mV with an input
pair of 16 times the area and 1.48 mV with first-stage loads of 16 times
the area, so the lvt PMOS loads (W=6 and 5.25, L=0.75) set most of it.

The OTA was resized for it. Once the loads leave weak inversion, their
transconductance times their threshold sigma falls as 1/L at a fixed
current, so the loads went to L = 4 (W = 20 and 17.5, Vsg 0.61 V). The
20/1 input pair alone gave 1.73 mV with the kit's lvt mismatch, so it went
to 48/2.5, which keeps its W/L and transconductance (118 uS). The second
stage stays 1 um long, because loads' length on its gate would have moved
the second pole down about threefold; its current still follows the loads'
Vsg within 2% over the corners, and it went from 70 to 85 uA a side to give
back the margin at fast_hot. The project's own deck ``ota_offset`` and its
row ``ota_offset_sigma`` (at most 1.2 mV, 30 samples at typical) hold the
figure: 0.76 mV against 2.94 mV for the earlier OTA in the same deck
(``signoff sim signoff/meeqsense.toml ota_offset --corner typical
--samples 30``). The differential margin fell by about 7 degrees (63.0
degrees at fast_hot in the +/-2.5 uA range, against the 55-degree row),
the DC gain rose from 54 to 60 dB, and the OTA draws 36 uA more. The ten
zero-input samples of ``make dc_mismatch`` then gave a sigma of 0.099% FS
in the +/-2.5 uA range and 0.054% FS in the +/-10 uA range (0.14 and 0.09%
FS before), sample 6 at -0.146% FS (-0.29 before); sample 7 holds a key
moved within the cycle (section 1.11), and the nominal runs read -0.080 and
-0.091% FS, so the samples scatter about a common residue of the state read
at the window's ends (section 1.9). ``signoff/pending`` lists the samples
beyond 0.1% FS.

1.11 Latches that lost their state in the simulation
----------------------------------------------------

The keys that moved within the cycle in three mismatch samples of section
1.10 were traced in copies of those ``dc`` decks, cut short after the event
and writing the register's and a converter's nodes at every time point the
simulator took (no ``linearize``). Each copy repeated its event within a
few ns of the full run: sample 10 at 1544 ns (1551 ns in the full run),
sample 3 at 7212 ns (7215 ns), sample 7 at 12119 and 13967 ns (12123 and
13977 ns).

In sample 10 the clock was high and steady from 1500 ns. At 1529 ns the P
ring's output rose, and the simulator's next step of 14 ns took the output
of the converter's first sampler, and with it the D input of KBM's register
flip-flop, from rail to rail. In the step after that, again 14 ns long and
with no input moving, the flip-flop's master latch went from 0 to 1.78 V,
and the slave, open while the clock is high, passed it to KBM. Through
both steps the master's input gate was off (its NMOS gate at 0 V and its
source at 0 V, its PMOS gate at VDD), so the flip-flop as drawn cannot
change there. The converter's first sampler had lost its state in the same
way one step earlier. In sample 3 the sampler's output moved 5.5 ns after
the falling clock edge and KBP and KBM moved together 12 ns after it, while
the slave latch, which then holds, was the one to change. Each time a
holding latch lost its state in the step after its input had swung rail to
rail within one step. The steps around the events were 3 to 20 ns long.

The BSIM4 device code of ngspice (read in a public copy of its source)
starts the first Newton iteration of every new time point from terminal
voltages extrapolated along the last step, unless the simulator is built
with its global predictor, which this one is not. After a step in which an
input swung by 1.8 V, the devices of an off transfer gate are first
evaluated as if it had swung as far again, and so as if the gate were on.
That start is the likely way into the latch's other state; it was not
followed inside the simulator.

The windows were run again with one setting changed, counting the crossings
of the keys and of the converters' outputs more than 5 ns after a rising
edge. Each CPU time is against the trapezoidal run of the same window
started beside it.

==================================  ==========  ==========  ==========  ========
Setting                             Sample 10   Sample 3    Sample 7    CPU time
                                    (1.7 us)    (7.5 us)    (14.5 us)
==================================  ==========  ==========  ==========  ========
Trapezoidal, step limit 20 ns       1 key       2 keys      2 keys      -
(as built)
Step limit 10 ns                    0           0           0           -3 to +3%
Step limit 5 ns                     0           0           0           +12 to 18%
``trtol=2``                         0           0           0           +15 to 25%
Gear rule, second order             0           0           0           +12 to 16%
``trtol=1``                         0           -           -           -
``chgtol`` 1e-15 or 1e-16           0           -           -           -
==================================  ==========  ==========  ==========  ========

The Gear rule was then taken into the channel decks of a copy of commit
efc6f46 for a CI run, stopped once its ``dc`` runs had ended, and it did worse than the trapezoidal rule without mismatch: 6 of
the 17 ``dc`` runs that ended moved a key or a code within the cycle, up
to 4 times a run, and the eighteenth (slow_cold, -60% FS, +/-2.5 uA range)
stopped on a D1, D0 pair of 1 and 0, which is no code. The trapezoidal rule
had held all 18 in the CI run at commit d571cfb. A copy of one of the Gear
runs (typical, +60% FS, +/-10 uA range) showed the same pattern in one step
of 7 ns: the ring's output rose, and the sampler and the register's master
latch both flipped in the next step. The channel decks keep the trapezoidal
rule and the 20 ns step limit.

A step limit or a smaller ``trtol`` cleared the three windows, and a step
of 3 to 5 ns had been enough for the event in sample 3, so the ten
zero-input samples of the +/-2.5 uA range were run again with a 5 ns step
limit (``signoff sim benches/mismatch.toml dc --corner typical --at frac=0
--at hirange=0 --samples 10`` in a copy of commit efc6f46 whose ``dc.sp``
differs in the step limit alone). They ran beside a CI run of that
commit's tree at the lowest priority, and the bench's 40-minute limit stopped
seven of the eleven after their transistor runs had ended and before the
bench's model runs did, so for those seven (no mismatch and samples 1 to
6) the table reads ``midcycle_changes`` and ``count_err_pct`` from the
waveforms with the bench's own definitions in a script of this trace, which
gives sample 7's printed figure to six digits; the code unit comes from the
run's own ``dac_currents`` operating points.

===========  ==================  ==================
Seed         20 ns (commit       5 ns
             037b954)
             count % FS, moves   count % FS, moves
===========  ==================  ==================
none         -0.070, 0           -0.153, 0
1            -0.026, 0           +0.058, 0
2            +0.010, 0           +0.007, 0
3            -0.074, 2           -0.031, 1
4            +0.078, 0           +0.179, 1
5            -0.177, 0           -0.060, 0
6            -0.955, 0           -1.131, 0
7            +1.259, 3           +0.063, 0
8            +0.253, 0           +0.077, 0
9            +0.083, 0           +0.097, 0
10           -0.149, 1           -0.265, 0
===========  ==================  ==================

With the 5 ns limit two of the eleven runs still moved a key within the
cycle (KBP 163 ns after its edge in sample 3, KBM 194 ns after its edge in
sample 4, which had moved nothing at 20 ns), against three at 20 ns, so a
step limit moves the events to other cycles and samples and does not remove
them. The sigma of the ten samples is 0.38% FS (0.13% FS without sample 6),
against 0.54% FS at 20 ns, where sample 7's three events made +1.26% FS.
Without mismatch the count moved from -0.070 to -0.153% FS, the scatter of
a changed simulator path. ``signoff/pending`` keeps the events listed.

With the steered nets of the array shortened (commit d39d619), the CI run
of that commit (two cores) failed one row on one nominal ``dc`` run: at typical,
-60% FS, +/-10 uA range, KBM crossed mid-rail 12 ns after rising edge 219
(``midcycle_changes`` = 1). A copy of that deck cut short at 44.6 us and
writing every node at every time point the simulator took showed the
register's own fault again. KBM rose 0.5 to 1.3 ns after the edge as it
should, and its flip-flop's D input (``kbp0``) fell 1.2 ns after the edge,
while the clock was high and the master latch held. From then on the
trapezoidal rule rang on D and on the master node from step to step
(+/-0.04 V and +/-0.001 V, alternating), while the steps grew to 4.3 ns.
In the step from 9.4 to 13.7 ns after the edge, with nothing moving, the
master latch went from 1.80 to 0.02 V, the slave, open, passed it on, and
KBM fell back to 0. The same copy with ngspice's damping of the
trapezoidal rule (``xmu=0.4`` against its default 0.5) took another path
from the start, showed no ringing on those nodes, and moved no key in that
window. That setting went into the channel decks (commit 8133fdf) as a
fourth attempt, and it did worse, as the Gear rule had: of the first twelve
``dc`` runs of its CI run, fast_hot at -60% FS in the +/-2.5 uA range moved
KAM and KBM away and back 162 to 196 ns after edges 176 and 224 (four
crossings), and typical at -60% FS in the same range moved D1 174 ns after
edge 250, against one crossing in all eighteen runs undamped. The run was
stopped there, the decks went back to the plain trapezoidal rule (commit
183f528), and the row ``midcycle_changes`` stands in ``signoff/pending``
with these four attempts while a run shows such an event. Every register output that moved in these runs
moved far from a clock edge, with its flip-flop's clock steady, which no
drawn flip-flop can do. The CI run of commit 183f528 gave the same single
event and ended with SIGNOFF OPEN; in that commit the row had named its
attempts in ``out_of_reach`` as text, which signoff reads as the paths of
record files, so the item was reported as an error under its pending row.
The row no longer names them there, and the attempts stand in this
section.

A fifth attempt followed from the truncation estimate. With a relative
tolerance, the trapezoidal estimate of ngspice (read in a public copy of its
source) accepts a step in which a device charge jumps by any amount as long
as ``trtol * reltol`` is above about 0.0056, and the channel decks run at
0.021 (``reltol=3e-3`` and the default ``trtol=7``), so a latch that flips
within one step passes the test and the step after it may even grow.
``trtol=1.8`` should reject such a step and retry it shorter. The decks of
20 runs of ``make dc_mismatch`` at +/-60% FS (commit d39d619, mismatch
samples 4, 5, 8 and 9 and the nominal run, both inputs and ranges) were run
again with that one option: eight moved keys, against seven of the same 20
without it, at 38% more CPU time. Two of the new events were traced with
every node written. Each began with a converter's sampler changing in the
step after the ring's output swung rail to rail, and the register's master
latch flipped one step after its input did, while internal nodes of the
decode gates, held only by capacitance between two off transistors, stood
at -3.7 to +48 V. The device models begin every time point from terminal
voltages extrapolated along the last step, and no option of this ngspice
turns that off, so the simulator settings that were tried move the events
and do not remove them. Each of the five attempts is also kept as a
record of its own (``Mid-cycle changes, attempt 1`` to ``5``), which the row
``midcycle_changes`` names as out of reach, and ``signoff/pending`` keeps it
open. The same kind of event left both keys
of one unit low for a cycle in the converter runs at two crossings, 2 to 3
ns after the edge (datasheet, section 5.4).

A sixth attempt took the kit's cells as extracted from the kit's layout,
since the kit's cell netlists carry no junction areas. The converter at
slow_cold with a 1.98 V supply then lost two counts and gave a key skew of
+0.799 ns from seven register events, against none lost and -0.138 ns with
the kit's SPICE (record ``Mid-cycle changes, attempt 6``), so the cells
stay as the kit's SPICE. A charge tolerance of 1e-16 C, below the charge
swing of a kit latch node, kept one event and added one over eleven
zero-input runs at about 25% more time. The marker of section 1.12 shows
the mechanism from the other side: without its short steps after the
rising edge the register's latches resolved tens of ns late in every run.

1.12 Simulation cost of the channel deck
----------------------------------------

A ``dc`` run alone (typical, zero input, +/-2.5 uA range, commit 866bb0d)
took 293.5 s for 29 929 time points and 151 610 Newton iterations on 5199
equations, 68% of it in device evaluation. Probes of 20 cycles of the same
deck, cycles 10 to 30, with every time point written (commit 866bb0d),
show where the points go. The table gives the points a cycle by cause.

=================================================  ==============
Cause                                              Points a cycle
=================================================  ==============
Rising clock edge, -0.5 to +15 ns                  36.0
of which the marker's four breakpoints             16.1
Falling clock edge, -0.5 to +15 ns                 19.0
Between the edges (ring stages, 20 ns step limit)  9.2
CHOP edges (5 points every 25 cycles)              0.2
Total                                              64.1
=================================================  ==============

Each breakpoint cuts the next step to a tenth of the gap to the following
one and restarts the rule at first order, and a step can at most double
the one before, so every edge costs about a dozen points whatever the
circuit does. Between the edges the truncation error of the ring stages
holds the steps near the 20 ns limit (a 50 ns limit saved 0.3 points a
cycle, a 10 ns limit cost 8.6). The two rings' outputs change about once a
cycle and their stages about five times.

The iterations a point come from the rings. The table gives them for
probes of 10 to 20 us at typical.

=======================================================  ==================
Deck                                                     Iterations a point
=======================================================  ==================
One kit inverter, held still                             2.0
The same, driven by a 1 MHz sine                         3.0
Bias, transconductor and mirrors (``ico_curve``, rings   2.0
removed)
With one ring                                            3.5
With both rings                                          3.6
With both rings and the converters' first flip-flops     4.4
Whole channel, clock held low                            4.4
Whole channel                                            4.9
=======================================================  ==================

The starved rings keep some node in transition at every time point, and
no tolerance moved the count (below). The channel holds 905 MOSFETs: the
decode and code register 318, the array 232 (with 925 extracted
capacitors), the two converters 136, the integrator 71, the rings 54, the
bias 37, the input common-mode loop 24, the transconductor 15, the
mirrors 8 and the clock buffer 10, and the deck adds its clock buffer and
the decimator's two input flip-flops. Each instance of a kit transistor
carries its own copy of the model's 48 bins, because the model cards sit
inside the kit's subcircuit with instance parameters in them, so every
transistor takes about 0.8 MB. A probe of 300 kit transistors held still
cost 3.85 us each an iteration against 2.45 us for the same transistors on
one shared card of the same bin, so about a third of the device time goes
to the kit's model layout, which the project cannot change. The deck is
then bound by memory, and a run among others slows more than its CPU
share says. The same point at commit 9ae6c63 (144 224 iterations) took
661 s of CPU with two other channel runs beside it on this machine,
against 293.5 s alone for 151 610 iterations at commit 866bb0d.

The levers below were each judged against the CI run at commit 866bb0d
(the figures of datasheet section 5.1), on the iterations, on
``count_err_pct`` and on the mid-cycle changes.

1. The marker removed from ``dc`` and ``converter`` (commit 866bb0d with
   the marker lines cut, six typical points). Points fell by 16 to 17% and
   iterations by 11 to 16% against the same runs with the marker, but
   every run moved codes within the
   cycle (9 to 17 crossings of D1, D0 and the keys), ``count_err_pct``
   reached -1.9% FS, and ``converter`` gave 117 mid-cycle changes with a
   key delay of 36.6 ns against 0.48 ns. The marker keeps the steps near
   0.1 ns while the register's latches resolve, and without it they grew
   to 0.25 ns within the first nanosecond, which the truncation estimate
   allows because a latch node's charge lies below ``chgtol``. Not kept.
2. Tolerances, on 20-cycle probes without the marker: ``abstol=1e-10``,
   ``vntol=1e-4``, ``rshunt=1e12``, ``gmin=1e-11``, ``trtol=10``,
   ``reltol`` of 4e-3 and 5e-3, and ``itl4=6`` each left the iterations
   within -3% and +2% of the probe. ``chgtol=1e-13`` took 17% fewer points
   at 6.0 iterations a point, the same iterations, and with
   ``reltol=5e-3`` beside it 15% fewer, a setting that section 1.2 had
   found to move the points. With the clock held low, ``reltol=1e-2``,
   ``abstol=1e-6`` and ``vntol=1e-3`` still took 4.0 iterations a point
   against 4.4. Not kept.
3. A clock without breakpoints: 0.2 ns edges shaped by a behavioural
   ``tanh`` source, or a 5 MHz sine, each through the 50 Ohm source, the
   former also with 1 or 5 pF on the clock input. The runs took 12 to 13
   points a cycle,
   because 20 ns steps crossed whole clock edges, and the codes of the
   first 29 cycles differed from the deck's. Not kept.
4. 20 settling cycles in place of 40 (with the noise analysis of lever 5,
   six typical points): 4.7% fewer iterations; ``count_err_pct`` within
   0.015% FS of the baseline at every point, the mean of each range within
   0.007% FS, ``agree_pct`` within 0.03% FS and no mid-cycle change. Kept.
5. The model of ``dc`` runs without noise, so its ``.noise`` analysis
   (1.5 s a run) is left out. Kept.
6. The ring curve's windows cut by a third, read from the ``ico_curve``
   table of a typical ``dc`` run: the frequencies moved by up to 0.3%, 5.3
   kHz in the difference of the two rings, for about 7 s a run. Not taken,
   since ``model_sndr`` and ``model_agreement`` rest on that curve.
7. ``converter`` with 100 cycles a level in place of 200 (with the marker):
   the nearest ring edge came 0.14 and 0.50 ns from the rising and falling
   clock edges, against 0.034 and 0.024 ns in 1000 cycles, and the shorter
   run moved a key within the cycle once (key skew -0.126 ns). Not kept.
8. The mirror fault aimed at ``model_sndr_typical``, one point of
   ``model_sndr``: one ``sndr`` run in place of six, 52.96 dB under the
   fault at typical in the +/-2.5 uA range. Kept.

With levers 4, 5 and 8 the two-core CI run at commit 51577f2 (``taskset
-c 0,1``, clean clone, empty HOME, nothing else on the machine) took 81.1
minutes against 99.5 at commit 866bb0d, which shared the machine for half
its time: the benches 143 CPU-minutes by the times of their run folders
(110 of them the 18 ``dc`` runs, 365 s each two at a time) and the faults
9.2, within their budget of 10. A ``dc`` run alone took 257 s at typical
and zero input on the same day, 231 s of it the transistor run. The 18
``dc`` points gave the figures of the CI run at commit a28b6d6 to the
printed digits. The budgets of a ``dc`` run (150 s), of the benches (85
CPU-minutes) and of the whole run (50 minutes on two cores) stay missed,
and ``signoff/pending`` lists them.

1.3 DAC full scale low
----------------------

The first channel runs at typical gave a gain error near +1.9% (mean code
0.3056 for +60% FS in the +/-2.5 uA range, ``dc`` at typical). The DAC's
units copy the 2.5 uA that ``bias`` sources into the array's NMOS reference,
and that output was 1.8% low (2.455 uA): the mirror that feeds the bias
block's PMOS master had been drawn 2% narrow to offset a Vds error that the
longer L of the same mirror had already removed. With equal widths the output
is 2.49, 2.51 and 2.53 uA at slow_cold, typical and fast_hot.

1.4 PMOS reference short of its fixed share
-------------------------------------------

The first top level left the bias block's sunk output ``IB_DACP`` on a net
of its own, while every block bench fed PREF with it. The input common-mode
loop then supplied the missing 2.5 uA itself and spent most of its range
doing so. A 12 us channel run at typical, +60% FS, +/-10 uA range, gave a
mean input common mode of 0.690 V against a VCM of 0.891 V. ``IB_DACP`` now
drives PREF beside the loop's correction, and the same ``dc`` point gives an
``xcm_mv`` of -12 mV (``signoff sim ... dc --corner typical``). ``dc`` prints
``xcm_mv`` at every point, and the project's row ``input_common_mode`` holds
it within 50 mV at every corner and in both ranges.

1.5 Device bypass on high-impedance nodes
-----------------------------------------

With device bypass on, VCM fell from 0.900 V to about 0.885 V over the first
3 us of a channel run and stepped by about 4 mV at key edges, while it held
0.900000 V with bypass off. Bypass reuses device currents that were computed
for an older operating point, so charge is not conserved on VCM and on the
integrating nodes XP and XM, which only capacitors and cascode outputs load.
The channel decks now set ``bypass=0``. Section 4 of the datasheet gives the
tolerance check of the remaining setting.

1.6 Block bench stand-ins
-------------------------

Each block bench stands in for the blocks around its device under test. The
table compares those stand-ins with what ``spice/meeqsense.spice`` connects
to the same pins. It was made by reading each bench deck beside the top
level after the fix of section 1.4, made again after the gain path and
chopping were added (sections 3.10 and 3.11), and must be redone when either
changes.

.. list-table::
   :header-rows: 1
   :widths: 14 22 30 34

   * - Bench
     - Pin or net
     - Bench stand-in
     - Top level, and the verdict
   * - ``offset``, ``ratio``
     - PREF
     - 2.5 uA plus the loop's nominal 7.5 uA, each with 20 MOhm
     - ``IB_DACP`` (2.5 uA, cascoded sink) plus the ``icmfb`` output. Agrees
       since section 1.4.
   * - ``offset``, ``ratio``, ``gain``
     - NREF
     - 2.5 uA with 20 MOhm (500 MOhm in ``gain``)
     - The IREF pin, a cascoded 2.5 uA source. Agrees.
   * - ``offset``, ``ratio``
     - PCASB, NCASB
     - 2.5 uA each with 20 MOhm
     - ``IB_PCAS`` and ``IB_NCAS``, cascoded 2.5 uA outputs of ``bias``.
       Agrees.
   * - ``offset``, ``ratio``
     - IBIAS
     - An lvt PMOS diode of 4/4 to VDD
     - The master of ``bias``, the same device with a cascode. Agrees in
       level; the feed's current does not reach XP or XM.
   * - ``offset``, ``ratio``, ``gain``
     - CHOP
     - A rail level through 1 kOhm
     - The logic's CHOP register, a kit flip-flop. Agrees in level.
   * - ``gain``, ``startup``
     - Bias block
     - The real ``bias``, fed by the array; ``icmfb`` stood in for by 7.5 uA
       in ``gain`` and real in ``startup``; the other outputs on 200 kOhm
     - Same blocks. Agrees.
   * - ``startup``
     - IREF
     - An lvt PMOS mirror on the ramped supply, fed by an ideal 2.5 uA
     - The charger's reference output, which cannot drive its pin above
       VDD. Agrees.
   * - ``ota_loop``, ``model/ico_curve.sp``
     - IBIAS
     - An nfet_01v8 8/20 mirrored from an ideal 2.5 uA (section 3.11)
     - The array's uncascoded feed sub-unit, the same device. Agrees.
   * - ``offset``, ``ratio``
     - XP, XM
     - VDD/2 through 100 Ohm
     - The integrator's virtual grounds at VCM (VDD/2 from the divider), with
       ``xcm_mv`` within 50 mV. Agrees within that margin.
   * - ``offset``, ``ratio``
     - KAP to KBM, RANGE
     - Rail levels through 1 kOhm
     - Kit buffers of ``keys`` and the RANGE pin. Agrees in level.
   * - ``icm_loop``
     - Bias outputs, XP and XM
     - The real ``bias``, ``integrator``, ``dac_array`` and ``icmfb``; IB_GM,
       IB_ICOP and IB_ICOM end in nfet_01v8 diodes of W/L = 2/4
     - Same blocks. The ICO bias diodes equal the bench's, and the
       transconductor's bias input is an lvt diode stack, which moves only
       the drain voltage of a cascoded source. Agrees.
   * - ``ota_loop``
     - XP, XM load
     - 1 pF MIM a side in place of the array, 10 MOhm to VCM
     - The array's extracted 0.41 pF a side. The stand-in is heavier, so the
       margin it shows is the lower one.
   * - ``ota_loop``
     - Bias outputs other than the OTA's and the transconductor's
     - 200 kOhm to the far rail
     - Diodes and cascode gates of the other blocks. The sources are cascoded,
       so the load voltage does not move the OTA's bias. Agrees.
   * - ``ota_loop``
     - Transconductor outputs
     - Tied to VDD
     - The mirror inputs, lvt PMOS diodes near VDD less 0.4 V. Only the
       transconductor's input capacitance loads the OTA, and it depends
       little on the drain voltage. Agrees.
   * - ``ota_loop``
     - Integrator amplifier
     - The integrator's own OTA unbiased (IB at VSS), a second ``ota``
       closing the loop
     - One biased OTA. The unbiased copy adds its gate capacitance, which
       errs toward the lower margin.
   * - ``ico_span``
     - Transconductor bias, ICO biases
     - 2.5 uA each with 100 MOhm
     - ``IB_GM``, ``IB_ICOP``, ``IB_ICOM``. Agrees.
   * - ``ico_span``
     - Transconductor inputs
     - VCM plus or minus the span, through 10 kOhm
     - The OTA outputs, low impedance below their loop bandwidth. Agrees.
   * - ``ico_span``, ``ico_start``
     - ICO outputs
     - A kit inverter, and in ``ico_span`` a ``dfrtp_1`` behind it
     - The converter's kit inverter and two flip-flops. Agrees.
   * - ``converter``
     - Bias, integrator outputs, clock
     - The real ``bias`` fed by a copy of the array's uncascoded sub-unit;
       VCM plus or minus the steps through 10 kOhm; the clock through a
       ``clkbuf_4`` and 50 Ohm into the channel's own ``clkbuf_4``
     - The same bias block, the OTA outputs and the channel's clock tree.
       Agrees.
   * - ``converter``
     - KAP to KBM, D1, D0
     - The array's lvt key switch with source and drain on XP or XM (held at
       VDD/2 through 100 Ohm) and 40 fF of wire on each key; a ``dfrtp_1``
       on each output
     - The array's key switches, whose source is the unit's cascode drain,
       and the decimator's input register. The gate load is the switch's
       own, but no unit current flows, so a unit's switching instant is
       taken where its two keys cross. Agrees in load.
   * - ``power``, ``dc``
     - IREF, INP, INM, CLK, CHOP, D1, D0
     - 2.5 uA with 500 MOhm; 100 MOhm and 2 pF a side; the clock through a
       ``clkbuf_4`` and 50 Ohm; CHOP turning 0.5 ns after its clock edges
       with 0.5 ns edges, through 1 kOhm; a ``dfrtp_1`` on each output
     - Pins of the whole channel, loaded as the decimator's input register
       loads them. Agrees.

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

The kit's pfet_01v8 shows a threshold of -1.06 V at typical and -1.17 V at slow_cold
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

3.6 Planted fault lost behind the extraction
---------------------------------------------

Once the channel benches simulated the extracted array, the planted fault
that wires a switched sub-unit of unit A to its output changed only the
schematic, which no bench of ``signoff/meeqsense.toml`` simulates any more.
The two-core CI run reported that no item of ``range_ratio`` went from pass
to fail. The fault is now planted where such a slip would be carried, in the
schematic and in the layout drawn from it (a second star on unit A in the
NMOS tile pattern), and its ``build`` remakes the GDS. LVS then matches, and
``ratio`` gives 2.667 at typical against 3.94 to 4.06.

3.7 Wire capacitance of the drawn array
---------------------------------------

The schematic estimated 80 fF on each of XP and XM and 150 fF on PREF and
NREF. The extraction gives 406 fF on XP and XM, 616 fF on PREF and 565 fF
on NREF, because the XP and XM tracks run over every row of mirror gates
and the bias lines reach every tile. The XP and XM tracks were ordered so
that the key nodes ``unit_a`` and ``unit_b``, which switch every clock, sit
on the outer tracks, and their coupling to XP and XM is 3 to 4.5 fF. The
input common-mode loop's margin moved from 61.2 to 65.0 degrees, and the
OTA's bench already loads XP and XM with 1 pF.

3.8 Full scale under mismatch
-----------------------------

Five mismatch samples of ``dc`` in the +/-2.5 uA range (``make
dc_mismatch``) gave ``err_pct`` with a sigma of 1.84% FS, although
``offset`` gives 0.84% FS of offset sigma. Each sample's pair of +60% and
-60% FS points splits into an offset, from -2.6% to +0.3% FS, and a gain
error of the DAC unit current, from -1.9% to +3.0%. The gain error comes
from the bias chain that copies IREF into NREF (the 2/8 NMOS copies and the
4/4 lvt PMOS master and its copy), whose devices are small beside the array
units, and which ``offset`` replaces with ideal sources. The locked DC rows
are held without mismatch, and the gain was first left to the later gain
calibration, so the chain was not enlarged. Two of the ten points missed the
+/-2% FS row. IREF now enters the array's reference diode (section 3.10) and
the input mirrors are chopped, and the same five seeds in both ranges give
``count_err_pct`` within -0.52% to +0.55% FS and ``err_pct`` within -0.59%
to +0.62% FS (datasheet, section 5.7).

3.9 Input common mode with one input driven
-------------------------------------------

The input common-mode loop is proportional, with 10.4 uS a side in the
+/-2.5 uA range and 41.8 uS in the +/-10 uA range from XP and XM to the
current it returns. A single-ended input puts half its current in as common
mode, so one input driven at +/-90% FS moved the input common mode to
+96 mV and -124 mV (``make channel_cases``), in both ranges alike, against
about -13 mV with both driven. The conversion is unaffected. Holding such an
input within 50 mV would take about three times the loop's transconductance
and would move its crossover, now 110 to 200 kHz, by as much. That was not
tried, and the case stays listed in ``signoff/pending``.

3.10 Full scale set by the bias chain
-------------------------------------

IREF reached the array's NMOS reference through the bias block, an NMOS
copy (2/8) into the PMOS master and a PMOS copy (lvt 4/4) into NREF. Those
devices are small beside the 160 um2 array sub-units, and thirty samples of
the ``gain`` deck at typical gave a full-scale sigma of 2.73% (circuit of
commit 480dea1, schematic). IREF now enters the NREF diode in the array, so
the full scale is one mirror stage inside the NMOS common centroid, and the
bias block takes its own 2.5 uA from an extra uncascoded sub-unit of the
array (XnfM1). The same deck gives 0.31% on the schematic and 0.34% on the
extracted array (``signoff sim ... gain --corner typical``).

3.11 Ideal sink on the PMOS master
----------------------------------

With the array's bias feed stood in for by an ideal 2.5 uA sink with
500 Mohm, the operating point of ``model/ico_curve.sp`` at slow_cold put
IBIAS at -33 V, the copies gave 1.9 uA instead of 2.5 uA, and the ring ran
at 0.93 MHz instead of 1.17 MHz, so the model's ring curve had too few
edges in its windows and ``dc`` stopped. The master's gate and the cascode
stack then sit on a branch that no transistor sink can reach. The decks
that stand in for the feed (``ota_loop``, ``model/ico_curve.sp``) now use
a copy of the sub-unit, an nfet_01v8 8/20 mirrored from an ideal 2.5 uA,
and the benches that hold the array load IBIAS with a copy of the master
diode.

3.12 Slow start on the VCM divider
----------------------------------

The first ``startup`` run (2 us VDD ramp, IREF on, every node at zero,
schematic) settled in 26.7 us at typical, 26.2 us at slow_cold and 25.6 us
at fast_hot, against the 20 us row. The units were up within about 12 us,
but VCM, a 200 kOhm plus 200 kOhm divider with 59 pF of decoupling, took
6 us a time constant to follow the supply, and the input common-mode loop
held the PMOS units short of their current while XP and XM sat above it.
The parked PMOS sub-units then fed the dump node too little, so it sat near
0.2 V with the parked NMOS sub-units in triode and drifted up over 15 us,
and the NMOS reference line moved by about 1.5 mV with it. Holding dump at
0.9 V in a copy of the array settled every current by 12 us, and so did
cutting the decoupling to 12 pF. The divider is now 50 kOhm plus 50 kOhm,
which settles VCM in about 7 us and costs 14 uA more at 1.8 V, and the
decoupling is kept for the CMFB loop (section 2.3). ``startup`` then gave
14.5 us at typical, 17.4 us at slow_cold and 14.6 us at fast_hot on the
schematic.

3.13 Input common-mode margin after the gain path
-------------------------------------------------

The input common-mode loop's margin in the +/-2.5 uA range fell from 85.6,
91.3 and 81.8 degrees at typical, slow_cold and fast_hot (``signoff sim
... icm_loop`` at commit 480dea1, extracted array) to 69.0, 67.9 and
67.9 degrees at commit 4c1f2f9, and the worst figure of the +/-10 uA range
from 65.0 to 63.5 degrees. The bias block now takes its 2.5 uA from a
sub-unit on the array's NREF line (section 3.10), and that opened a second
path from PREF back to the loop. In the +/-2.5 uA range the parked
sub-units hold the dump node only by their cascodes' output resistance, so
dump follows PREF with 74 dB of gain at low frequency, and at 100 kHz NREF
moves at -6.8 dB of PREF on the extracted array (-16.5 dB on the
schematic). Through IBIAS, IB_ICM and IB_DACP that path has -11.2 dB of
loop gain at 158 kHz, beside the 159 kHz crossover, against -36.7 dB at
commit 480dea1. The same run on a copy of commit 4c1f2f9 whose deck feeds
IBIAS from an nfet_01v8 8/20 mirror of an ideal 2.5 uA gave 80.3, 87.4 and
74.8 degrees, and 65.0 degrees at worst in the +/-10 uA range. The VCM
divider and the chop and steering switches do not take part: swapping the
divider between 200 kOhm and 50 kOhm in either commit moved no figure by
more than 0.03 degrees. The margin stays above the 45-degree row at every
corner and crossing, so the feed is kept, and the bench keeps the array's
own feed, which gives the lower figure.

With the steered nets of the array shortened (commit d39d619) the margins
of the +/-2.5 uA range fell again, from 69.0, 67.9 and 67.9 degrees at
typical, slow_cold and fast_hot (CI run at commit 19a0434) to 62.8, 56.0
and 64.6 degrees (CI run at commit d39d619), and those of the +/-10 uA
range moved from 67.1, 70.6 and 63.5 to 66.0, 70.1 and 61.9 degrees. In the
+/-2.5 uA range dump joins the twelve nodes of the parked sub-units, and
the extracted wiring of that group fell with the change from 1242 fF to
579 fF, of which 612 fF had coupled to the other steered nets. The
reading that dump now carries less capacitance and filters the path of the
paragraph above less was checked at slow_cold in the +/-2.5 uA range with
the array extracted. The first row below is ``signoff sim
signoff/meeqsense.toml icm_loop --corner slow_cold`` at commit 866bb0d
(array layout of commit d39d619), run once as it stands and once with the
layout script of commit 19a0434. The other rows are copies of the deck of
each run, changed as named and kept outside the project, with the bench's
Tian probe.

============================================  ================  ================
Copy of the deck                              Layout of         Layout of
                                              d39d619, deg      19a0434, deg
                                              (crossover)       (crossover)
============================================  ================  ================
As the bench                                  55.8 (66.9 kHz)   67.7 (137 kHz)
662 fF from dump to VSS                       65.9 (83.3 kHz)   not run
Dump held by 1 uF to VSS                      68.1 (131 kHz)    69.1 (123 kHz)
IBIAS from an 8/20 mirror of an ideal 2.5 uA  87.1 (53.5 kHz)   88.1 (153 kHz)
NREF held by 1 uF to VSS                      71.8 (148 kHz)    58.0 (251 kHz)
============================================  ================  ================

In the copies as the bench, dump moved at +53.8 dB of PREF at 100 kHz and
+51.0 dB at 160 kHz with the layout of d39d619, against +51.6 and +48.6 dB
with that of 19a0434, and NREF at -4.2 and -4.4 dB against -6.0 and
-6.4 dB. The reading holds. With dump held, or IBIAS fed from its own
mirror, the two layouts differ by 1.0 degree, and the 662 fF put back from
dump to VSS recovers 10.1 of the 11.9 degrees. The path also lowers the
loop gain, so this case crosses over at 66.9 kHz and not near 160 kHz.
Holding NREF alone is no mend, since it raised the crossover of both
layouts and left the older one with 58.0 degrees. The +/-10 uA range,
where dump is idle, gave 69.7 and 70.2 degrees in the two runs of the
bench. Typical, fast_hot, the schematic array and the path's own loop gain
(the -11.2 dB above) were not run again. Every margin stays above the
45-degree row.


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

5. Model and decimator
======================

5.1 Ring curve window at the clamp
----------------------------------

The model's ring curve first timed every level in a window of at most 8 us
after a 2 us settle. At slow_cold the slow ring at -0.3 V runs near 0.33 MHz
and gave only two rising edges, so ``sndr`` stopped there. The windows now
grow with the level (6, 10 and 14 us), and three edges are found at every
level and corner.

5.2 String case in Icarus
-------------------------

The model's parameter reader first chose its action with a ``case`` on a
``string``. Icarus 13 compiled it without a word and then matched no branch
(``%cmp/u operand width mismatch`` at run time), so every line looked
garbled. The reader now uses ``if`` and ``==`` on the strings.

5.3 Plusarg prefix
------------------

``$test$plusargs("noise")`` is a prefix match, so ``+noise_seed=N`` alone
would have switched the noise on. The flag is now ``+inject_noise``, which
no other plusarg starts with. The logic bench's author found it.

5.4 RANGE given as 0.0
----------------------

``signoff sim ... --at hirange=0`` passes the range to a command bench as
``0.0``, and the model's code picked the OTA figures of a range with it as a
list index, which Tcl refused. The benches now turn the value into 0 or 1
first, and stop on anything else.

5.5 A fault that the model absorbed
-----------------------------------

The first candidate for the fault aimed at ``model_sndr`` was the
transconductor's degeneration resistor drawn at a tenth of its length, which
raises Gm about 2.6 times. The model still gave 66.8 dB at typical against
67.0 dB, because the loop still converts at that coefficient and the in-band
noise of the array sets the figure. The planted fault is the mirror output
device drawn at twice the width of its input device, which puts the rings
above half the clock during the swing (56.1 dB at typical).

5.6 SNDR record too short
-------------------------

With 2^19 codes, six named noise seeds gave 67.04 to 67.83 dB at typical in
the +/-2.5 uA range, a spread of 0.8 dB against the 0.5 dB that the figure
must repeat to. The in-band noise is then counted in about 1000 bins, whose
sum scatters by 0.2 to 0.3 dB. The record is now 2^20 codes, and the same
seeds gave 67.27 to 67.55 dB. Reading both rings in one look-up halved the
model's run time, so the longer record costs about 35 s a run.
