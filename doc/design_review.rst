=========================
meeqsense design review
=========================

1. Findings on the plan
=======================

The plan was reviewed before design by reviewers who had no part in it and
read only the requirements and the plan. They worked concrete cases by hand
and with behavioural runs of the loop equations. The plan was fixed as each
row says, and no requirement was eased. A second reading of the fixed plan
added the rows SR1 and SR2, which were worked on paper and then simulated on
the blocks as they now stand.

The table below lists each finding with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - With a fixed 10 pF Cint the +/-10 uA range makes one code unit 0.2 V a
       side, so a +/-60% input at slow_cold needs 0.36 to 0.44 V of the OTA's
       +/-0.35 V, and above about 87% FS the loop cannot balance.
     - serious
     - Cint is four MIM units a side, three of them switched in by RANGE with
       the unit currents, so a code unit is 0.05 V a side in both ranges.
     - ``dc`` prints ``swing_v`` at every corner in both ranges. ``make
       overload`` at +/-95% FS in both ranges at slow_cold gave at most
       0.14% FS of error and 0.188 V of swing (datasheet, section 5.7).
   * - DR2
     - The input common-mode loop injects into a reference that feeds four
       times the sub-units in the +/-10 uA range while its load stayed
       fixed; one range had 70 degrees of margin and the other 24, and only
       one range was judged.
     - serious
     - Cint scales with RANGE, which cancels the gain step, and every sub-unit
       gate stays on its line in both ranges.
     - ``icm_loop`` prints ``pm_deg`` for both ranges at every corner, each
       judged by ``input_cm_phase_margin``.
   * - DR3
     - Parked sub-unit gates joining the bias lines at a RANGE change pulled
       both lines toward their rails by charge sharing and turned every unit
       off for about 17 clocks.
     - serious
     - Sub-units are always biased; RANGE steers each at its cascode drain to
       the input node or to a dump node shared by the unused PMOS and NMOS
       sub-units.
     - The bench ``range_toggle`` (``make range_toggle``, outside CI): 2 uA
       input, RANGE toggled at cycle 200, charge count against fixed-range
       runs. At typical, with the extracted array, the count was off by
       +8 pC toggled and 0 pC in both fixed ranges, within the few codes of
       loop state that bound any run (datasheet, section 5.5).
   * - DR4
     - The locked row for the model's agreement named a bench that the plan
       did not have.
     - serious
     - The row reads ``dc.agree_pct``; the ``dc`` command runs the transistor
       deck and the model at the same corner and input.
     - ``model_agreement`` at every corner, both ranges and -60%, 0 and
       +60% FS: -0.56 to +0.40% FS in the CI run at commit 4c1f2f9
       (datasheet, section 5.1).
   * - DR5
     - The loop coefficient g moves with Kico, Gm and Cint, from 0.4 nominal
       to 0.52 at fast_hot and 0.64 at ff, 85 C, 1.62 V.
     - serious
     - Nominal g is 0.33 and must stay within 0.25 to 0.45 at every corner,
       crossing and range.
     - ``loop_coefficient`` prints g in both ranges from the path gain, the
       DAC unit and the drawn Cint. ``make crossings`` gave 0.263 to 0.448
       at the three corners and four crossings (datasheet, section 5.3).
       At 0.452, one further combination, ``sndr`` on the model gave 67.2 dB
       and 72.0 dB, level with the corners (datasheet, section 5.3).
   * - DR6
     - With f0 at +10% and a clamp at 1.92 f0 the saturated ICO reached
       2.64 MHz, above half the clock.
     - serious
     - The clamp is at most 1.74 f0 and below 2.4 MHz at every corner and
       crossing.
     - ``ico_span`` at every corner (``ico_below_half_clock``) and at two
       crossings (section SR1); ``dc`` prints ``fico_max_mhz``.
   * - DR7
     - Offset at 1.5% FS sigma enters the +/-2% DC row in full for one
       mismatch sample, so about one seed in four would miss it.
     - serious
     - The DC rows are held without mismatch; the unit area is set by flicker
       noise, which brings the offset near 0.9% FS sigma.
     - ``offset`` with 30 samples (``offset_sigma``). ``make dc_mismatch``
       ran five seeds at +/-60% FS and first missed the +/-2% FS row at two
       of ten points. With the gain path of R7 and chopping (N4) the same
       seeds in both ranges meet it at all twenty points (datasheet, section
       5.7).
   * - DR8
     - Eighteen whole-channel runs plus the block benches came to about 190
       CPU-minutes before faults, and a circuit fault aimed at ``dc`` would
       replay twelve channel runs.
     - serious
     - One 440-cycle channel run must stay under 6 minutes, and circuit
       faults are aimed at block rows.
     - One channel run took a median of 322 s. With the model, the
       decimator and their faults, the whole ``.ci/run`` took 4299 s on two
       cores at commit d4291d3 (datasheet, section 5.6).
   * - DR9
     - A 24-bit sinc3 word wraps at 107% FS while the loop converts up to
       about 134% FS.
     - minor
     - The decimator word is 25 bits signed.
     - ``logic`` feeds the decimator a model stream of mean code +/-0.55 and
       direct runs of +1 and -1 (``logic_bench``), and the planted 24-bit
       fault is caught by it (datasheet, section 5.9).
   * - DR10
     - The noise count left out A, B and the DAC reference, and units sized
       only for matching gave about 65 dB.
     - minor
     - Twelve devices are counted and the units are sized for flicker noise.
     - ``.noise`` of the array, bias, OTA, transconductor and mirrors at
       every corner feeds ``sndr``: 66.7 to 67.8 dB in the +/-2.5 uA range
       in the CI run at commit 4c1f2f9 (datasheet, section 5.8).
   * - DR11
     - The power table summed to 0.66 mW, not 0.64 mW.
     - minor
     - Corrected.
     - ``power`` at typical.
   * - SR1
     - A current-starved ring runs at about I/(5 C VDD). The corners pair low
       VDD with high C and high VDD with low C, so both pass, but at 1.62 V
       with low capacitors f0 reaches about 1.54 MHz and the 1.74 f0 clamp
       allows 2.69 MHz, above half the clock.
     - serious
     - Each ring is fed at its lower rail by its control current, so its
       own devices set the swing, and its node capacitance is split 2:1
       between MOS capacitors to the rail and to VSS. f0 moves by 3% between
       1.62 V and 1.98 V.
     - The project's rows ``ico_centre_low_supply_low_caps``,
       ``ico_below_half_clock_low_supply_low_caps`` and
       ``ico_centre_high_supply_high_caps`` run ``ico_span`` at both
       crossings in every ``signoff run``.
   * - SR2
     - In the +/-2.5 uA range six idle 10 pF units tie the OTA outputs to
       VCM. An undecoupled poly divider then follows the output common mode
       above about 59 kHz, and the CMFB loop crosses near 0.54 MHz with
       about 6 degrees of margin, while a bench without the idle units
       passes.
     - serious
     - VCM is decoupled to VSS by 59 pF of lvt MOS capacitance in the bias
       block.
     - ``ota_loop`` breaks the CMFB loop at both inputs of its pair with the
       real divider and the idle units connected, so the path through VCM is
       inside the measured loop; it is judged by ``ota_cm_phase_margin`` at
       every corner in both ranges.


2. Findings on the first channel
================================

The landed schematic channel was read block by block and run at typical and
beyond its locked points. The table lists what was found, with the fix and
the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The top level left the bias block's sunk output ``IB_DACP`` on a net
       of its own, while the block benches and the datasheet fed PREF with
       it. In a 12 us channel run at typical, +60% FS, +/-10 uA range, the
       input common mode sat at 0.690 V against a VCM of 0.891 V, because
       the input common-mode loop supplied the missing current. No bench saw
       it, since each block bench feeds PREF itself.
     - serious
     - ``IB_DACP`` drives PREF. Every block bench's stand-ins were compared
       with what the top level connects (design notes, section 1.6).
     - ``dc`` prints ``xcm_mv``, held within 50 mV at every corner and in
       both ranges by the project's row ``input_common_mode``.
   * - R5
     - With device bypass in the channel decks, VCM fell from 0.900 V to
       about 0.885 V over the first 3 us and stepped by about 4 mV at key
       edges, in the same 12 us run; with bypass off it held 0.900000 V.
     - minor
     - Bypass is off in the channel decks. The remaining ``reltol=3e-3`` was
       checked against ``reltol=1e-3`` at two points and two corners.
     - The ``dc`` figures and ``xcm_mv`` without bypass in every
       ``signoff run``; the tolerance check in the datasheet, section 4.
   * - R2
     - Channel cases beyond the locked points: one input driven alone at
       +/-90% FS (typical) and +/-95% FS (slow_cold, fast_hot), both inputs
       at +/-99% FS, and recovery after +/-150% FS. Every case converted
       within +/-2% FS and recovered, but with one input driven the input
       common mode moved by up to 146 mV.
     - minor
     - None yet. The input common-mode loop is proportional, and the
       conversion is unaffected (design notes, section 3.9).
     - ``make channel_cases`` and the corner cases of the datasheet,
       section 5.7; the common-mode miss stands in ``signoff/pending``.
   * - R6
     - Once the channel simulated the extracted array, the planted fault of
       unit A changed only the schematic, and the two-core CI run reported
       it not caught.
     - serious
     - The fault is planted in the schematic and in the layout drawn from
       it, and its build remakes the GDS.
     - The ``[[fault]]`` entry of ``signoff/meeqsense.toml`` in every
       ``signoff run``.


3. Findings on the gain path, chopping, trim and calibration
============================================================

The plan's later work (gain path, chopping of the input mirrors, offset
trim and gain calibration) was read before design by one reviewer with no
part in it, against the requirements, the plan and the landed circuit. The
reviewer worked cases by hand and checked the sinc3 block weights and the
``dc`` window sums numerically, but simulated no circuit. R7 was found
earlier by a 30-sample run of the DAC's full-scale step. The plan was fixed
as each row says, and no requirement was eased. The trim DAC and the
calibration mode are not built yet, so the rows N1, N2, N3 and N7 name the
runs that will cover them, and ``signoff/pending`` lists both parts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R7
     - IREF reached the array's NMOS reference through two small mirror pairs
       in ``bias`` (nfet_01v8 2/8 and pfet_01v8_lvt 4/4). Thirty samples of
       the DAC's full-scale step at typical (the ``gain`` deck, ported to
       the circuit of commit 480dea1, schematic array) gave a gain sigma of
       2.73% (-3.3% to +7.0%), so the full scale of the count moved by
       several percent between chips.
     - serious
     - IREF enters the array's NREF diode directly, so one mirror stage
       inside the NMOS common centroid sets the full scale. ``bias`` takes
       its own 2.5 uA from one more NMOS sub-unit of the array, and every
       other bias is made as before.
     - ``gain`` (``gain_pct``, 30 samples at typical), judged by the
       project's rows ``gain_sigma`` and ``array_gain_sigma`` (extracted
       array), at most 0.4%: 0.336% in the CI run at commit 4c1f2f9, and
       0.313% on the schematic.
   * - N1
     - A calibration current on alternate decimated words: a sinc3 word
       spans three 250-cycle blocks weighted 1/6, 2/3 and 1/6, so the
       difference of the words reads -1/3 of the step, and the gain
       coefficient is wrong by three times or in sign.
     - serious
     - Each calibration state is held for four words, the first two after
       every change are dropped, and pairs run on, off, off, on.
     - Not built. The logic bench will check a calibration step against the
       direct 748-tap convolution, and ``cal`` will run at every corner.
   * - N2
     - A trim code found unchopped and applied as a fixed current with
       chopping on: the chopped mismatch averages out but the trim current
       stays, so the chopped offset is minus the raw offset.
     - serious
     - The trim sign is XOR-ed with CHOP, so the trim current swaps sides
       with the unit pairs.
     - Not built. ``trim`` will print the offset after trim unchopped and
       chopped over 30 samples.
   * - N3
     - A calibration current of +50% FS with an input of the same sign runs
       the loop into its clamp, so the step reads 26% instead of 50% and the
       coefficient is off 1.9 times. In the +/-2.5 uA range 50% FS is half a
       sub-unit, not a whole device.
     - serious
     - The calibration sign is opposite to the sign of the last word and held
       through the calibration, and the current is a matched split of array
       devices.
     - Not built. ``cal`` with inputs of +60% and -60% FS at every corner,
       and the model's calibrated gain at +/-95% FS.
   * - N4
     - A chop period of 250 clocks against the ``dc`` window (two boxcars of
       200 and 201 cycles) leaves up to 6.1% of the chopped offset in
       ``err_pct``, and a 20 kHz chop tone sits on the edge of a 20 kHz
       band. The 400-cycle figure itself scatters by +/-0.5% FS with
       rounding alone, more than any chopped offset.
     - serious
     - CHOP toggles every 25 clocks (100 kHz), a period that divides 200 and
       250. Chopping is judged by ``offset`` in both chop states, and
       ``dc`` prints ``count_err_pct``, the count corrected by the change of
       the integrator state across the window.
     - ``offset_chopped_sigma`` and ``array_offset_chopped_sigma`` (at most
       0.1% FS, 30 samples) in every ``signoff run``: 0.00004% FS in the CI
       run at commit 4c1f2f9. ``make dc_mismatch``, chopped, five seeds,
       both ranges, judged on ``count_err_pct`` against +/-1% FS: every
       point within -0.52% to +0.55% FS (datasheet, section 5.7). The logic bench checks
       CHOP's period and its phase against every word boundary.
   * - N5
     - With chopping alone the stretch SNDR stays out of reach: the
       noiseless model gives 74.5 dB at slow_cold, and the array's white
       noise alone limits the figure to about 72.5 dB.
     - serious
     - A more linear quantizer path (noiseless at least 80 dB at every
       corner) and a white floor of at most 2.0 pA/rtHz, with the flicker
       chopped.
     - Not built beyond chopping. ``sndr`` prints ``sndr_db`` at every
       corner; the stretch row ``model_sndr_stretch`` stays listed in
       ``signoff/pending``.
   * - N6
     - The NREF diode is cascoded by NCASB, which is made in ``bias``. Fed
       from a sub-unit that NCASB also cascodes, the gain path would allow a
       state with no current anywhere while IREF is on.
     - serious
     - The sub-unit that feeds ``bias`` has no cascode, so it conducts while
       NCASB is low.
     - ``startup``: VDD ramped from 0 in 2 us with IREF on and every node at
       zero, judged by the project's row ``startup`` (at most 20 us) at
       every corner: 17.9 us at worst in the CI run at commit 4c1f2f9, and
       18.4 us at the crossings (datasheet, section 5.4).
   * - N7
     - A trim range of +/-3% FS with a step of at most 0.05% FS in 7 bits
       left a step tolerance of -4.8% on a current divided about 2000 times,
       and the top code was only 3.8 sigma of the offset.
     - minor
     - Nominal step 0.075% FS and range +/-4.7% FS; a step within 20% leaves
       at most 0.045% FS after trim.
     - Not built. ``trim_dnl`` at every corner.
   * - N8
     - The plan said that the swap of sub-unit 1 adds no switch in series; it
       adds one.
     - minor
     - Every sub-unit has exactly one switch in series, about 25 mV at
       2.5 uA.
     - ``dc`` at slow_cold in both ranges (``dc_error``, at most 0.36% FS
       of error in the CI run at commit 4c1f2f9) and ``offset``.

4. Findings on the chopped channel and the converter timing
===========================================================

The landed chopped channel was run as a new user would, and each ``dc``
waveform of a clean-clone CI run was read cycle by cycle (R8 to R10). The
repair of R8 and the larger reference of the later trim work were then read
by one reviewer with no part in them, against the requirements, the plan,
the landed netlists and the ``dc`` bench, with the kit's Liberty tables for
the key cells and no simulation (S1 to S3). No requirement was eased. R10
and S2 are mended by the offset-trim work, which redraws the array with the
larger reference, and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8
     - The keys and D1, D0 were decoded straight from the converters' first
       samplers. In 11 of the 18 ``dc`` runs of the CI run at commit 233bac7
       D1 or D0 crossed mid-rail 1 to 9 times more than 20 ns after a
       rising edge. At zero input, slow_cold, +/-10 uA range, three cycles
       held such a change and made the whole 0.64% FS of ``count_err_pct``.
     - serious
     - D1, D0 and the four keys come from one register of six identical
       flip-flops, so a code holds for the whole period; the level
       shifter's pull-down is 10 uA (design notes, section 1.9).
     - ``midcycle_changes`` of ``dc`` at every corner, input and range
       (row ``midcycle_changes``) and of ``converter`` at every corner (rows
       ``converter_midcycle_typical``, ``_slow_cold`` and ``_fast_hot``),
       both 0 (``signoff sim`` at commit 037b954, and a CI run of a copy
       of commit efc6f46's tree); ``count_zero`` at every corner and range, -0.14 to -0.02%
       FS in the same runs. The planted fault ``key_register_falling_edge``
       (KBM registered on the falling edge) is a ``[[fault]]`` of CI aimed
       at ``converter_midcycle_typical``, one converter run. With mismatch,
       keys still moved within the cycle in three of ten zero-input samples;
       traced to the simulator (design notes, section 1.11), listed in
       ``signoff/pending``. With the steered nets of the array shortened,
       one nominal ``dc`` run of the CI runs at commits d39d619 and 183f528
       showed the same event (typical, -60% FS, +/-10 uA range), and the
       row ``midcycle_changes`` stands in ``signoff/pending`` as out of
       reach after five recorded attempts (the register, the Gear rule, a
       5 ns step limit, damping, ``trtol=1.8``).
   * - R9
     - ``offset_chopped_sigma`` averages the operating points of the two
       chop states, so it removes the static mismatch by construction, and
       the README read it as the chopped offset of the channel. Six
       mismatch samples of ``dc`` at zero input gave ``count_err_pct`` of
       -1.00 to +0.53% FS in the +/-2.5 uA range, and sample 6 read -1.02%
       FS with CHOP low and -1.07% with CHOP high without a mid-cycle
       change. Ammeters in a rerun put the residue inside the array.
     - serious
     - ``offset_chopped_sigma`` is named a static figure wherever it is
       quoted. ``dc`` prints the count per chop state. A copy of the array
       with an ammeter on every switch and key put the residue in the keys:
       the driver skew of S3 and codes moved within the cycle as in R8.
       A stand-in for the code register removed both on the schematic, but
       the channel as built still leaves up to about 1% FS in some samples.
       Traced with ammeters in sample 6: each steered unit carries about
       0.2 pF on its output node between XP and XM, which sit apart by the
       integrator OTA's input offset (11.46 mV there), so every round trip
       moves charge that neither CHOP nor the rotation reverses, 0.83% of
       that sample's -1.04% FS (design notes, section 1.10). Mended in
       part: every steered net of the array (the key nodes and the chopped
       units' nodes) is drawn only over the rows that hold its tiles, which
       takes the count's slope against XP less XM from -0.101 to -0.020%
       FS a mV without mismatch. The OTA's first-stage loads (L = 4) and
       inputs (48/2.5) were then resized, which takes its input offset
       sigma from 2.94 to 0.76 mV.
     - ``make dc_mismatch``: ten samples at zero input, typical, on
       ``count_err_pct`` (datasheet, section 5.7): sigma 0.54% FS in the
       +/-2.5 uA range at commit 037b954, 0.14% FS at commit d39d619 and
       0.099% FS with the resized OTA (0.054% FS in the +/-10 uA range),
       samples beyond 0.1% FS listed in ``signoff/pending``. The project's
       own row ``ota_offset_sigma`` (at most 1.2 mV, 30 samples, ``ota_offset``)
       holds the OTA's part in CI.
   * - R10
     - 30 samples of ``gain`` at slow_cold, +/-2.5 uA range, gave a sigma
       of 0.400% (range -0.85 to +0.90%), at the project's 0.4% limit,
       against 0.336% at typical. The full scale is one NREF sub-unit
       against the eight of A and B.
     - minor
     - A series-parallel NREF reference of four by four sub-units, drawn
       with the trim DAC (S2).
     - Not built. In CI ``gain_sigma`` draws its 30 samples at typical
       only (0.336% in the CI run at commit d571cfb); the trim work runs it
       at every corner and tightens it to 0.3%.
   * - S1
     - A channel step limit shorter than a ring edge (2 ns) about doubles
       the channel deck's run time, and a run at a 2 ns limit still changed
       its code mid-cycle twice in 400 cycles.
     - serious
     - Whole codes by construction: the code register of R8, with one
       added clock of loop delay; the channel decks keep their step
       settings and the trapezoidal rule. The Gear rule was tried and let
       latches lose their state in 6 of 17 nominal ``dc`` runs, and a 5 ns
       step limit over ten zero-input mismatch samples still moved a key
       in two of them (design notes, section 1.11).
     - ``converter`` at the channel's own settings, 1000 cycles with ring
       edges within 0.03 to 1.1 ns of both clock edges and the rings at
       both clamps; ``midcycle_changes`` in every ``dc`` run. The loop's
       margin with the delay: datasheet, section 5.3.
   * - S2
     - A reference of two by two sub-units gives about 0.29% at slow_cold,
       because the drain-side device of a series pair carries 0.71 of the
       Vt sensitivity, and a 30-sample sigma would miss 0.3% about four
       times in ten.
     - serious
     - Four by four sub-units (about 0.25% at slow_cold), with
       ``startup`` checked against the 18 pF it adds.
     - Not built; mended with the trim work, where ``gain_sigma`` at
       every corner with 30 samples and ``startup`` will cover it.
   * - S3
     - KAP and KBP were driven from ``mux2_1`` and KAM and KBM from
       ``mux2i_1`` (fall delay from S about 0.25 against 0.03 ns at
       typical), so a unit leaving XP switched later than one leaving XM,
       about -0.1% FS at typical and -0.28% at slow_cold at zero input.
     - serious
     - Four identical key flip-flops with equal loads (R8).
     - ``converter`` prints ``key_skew_ns`` at every corner, held within
       +/-0.05 ns by ``converter_key_skew``: -0.0003 to +0.0001 ns
       (``signoff sim`` at commit 037b954). ``count_zero`` within
       +/-0.15% FS.

5. Findings on the whole-codes landing and the simulation cost
==============================================================

The landed channel with the code register was run on a clean clone and its
``dc`` waveforms were read cycle by cycle again (R11 to R14). The plan's
budget for the simulation cost (plan, section 8.9) was then read by one
reviewer with no part in it, against the requirements, the plan, the
``dc`` bench and the datasheet's run times, without simulation (T1 to
T5). No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - CI's cost left no margin for a slower or two-core machine: 44.6
       minutes on eight cores and 240 CPU-minutes at commit 866bb0d, 99.5
       minutes on two cores, 105 minutes on eight cores of another
       machine of this kind. The 18 ``dc`` runs took about 167 of the
       benches' 218 CPU-minutes, one alone 293.5 s.
     - serious
     - A budget for the cost with the levers that may meet it, judged
       as T1 to T5 say. Kept: 20 settling cycles, no noise analysis in
       ``dc``, the mirror fault aimed at one ``sndr`` run. Tried and not
       kept: the breakpoint marker removed, the tolerances, a clock
       without breakpoints, step limits, shorter ring-curve windows, a
       shorter ``converter`` (design notes, section 1.12).
     - CI on a clean clone timed on two cores: 81.1 minutes at commit
       51577f2 with nothing else on the machine, the faults 9.2
       CPU-minutes (datasheet, section 5.6); the eight-core time is that
       of the landing run. The budget rows missed stand in
       ``signoff/pending``.
   * - R12
     - A sixth attempt at the mid-cycle events, with the kit's cells
       extracted from their layout, gave the converter at slow_cold with a
       1.98 V supply two lost counts and a key skew of +0.799 ns, and at
       slow_low_passives four mid-cycle changes, against none with the
       kit's SPICE. ``chgtol=1e-16`` kept one event and added one over
       eleven zero-input runs.
     - minor
     - The cells stay the kit's SPICE. The row stays out of reach with six
       recorded attempts.
     - The record ``Mid-cycle changes, attempt 6`` (the slow_cold run
       repeated at commit 866bb0d, the same three figures), named in the
       row's ``out_of_reach``.
   * - R13
     - A least-squares fit of the charge across Cint, du_k = a x_k +
       b x_(k-1), gave b = 0.06 to 0.09 in the +/-2.5 uA range at every
       corner and -0.015 to +0.02 in the +/-10 uA range: part of a code's
       charge reaches Cint one cycle late, which acts as added loop delay,
       and the model's agreement was judged on mean codes alone.
     - minor
     - ``dc`` prints the lag of the transistors and of the model's run
       (``lag_b``, ``model_lag_b``). The charge waits on the input nodes
       (2 pF of sense-mirror output, the array, the input common-mode loop
       and the OTA input) while the OTA settles. The model now holds that
       capacitance and the Cint bank's series resistance, both from the
       array deck, and its OTA loop carries the 2 pF.
     - ``dc`` at every point of the two-core CI runs at commits a28b6d6 and
       51577f2 (the same figures):
       the model's b lies 0.006 to 0.019 below the transistors' (0.052 to
       0.071 against 0.062 to 0.090 in the +/-2.5 uA range); ``sndr``
       moved by at most 0.02 dB (datasheet, sections 3.7 and 5.1).
   * - R14
     - The input common-mode loop's margin fell with each change of the
       array, 85.6, 69.0, 56.0 and 55.8 degrees at worst, and the path
       through dump and NREF named in design notes section 3.13 had not
       been checked with a run of its own. The README carried a page of
       history after its tables.
     - minor
     - The path was checked at slow_cold in the +/-2.5 uA range: putting
       back the 662 fF that dump lost recovers 10.1 of the 11.9 degrees
       (design notes, section 3.13). No mend was asked, and the margin
       holds the 45-degree row. The README keeps its tables and the
       sources and misses of its figures.
     - ``icm_loop`` at every corner in CI; the README.
   * - T1
     - A lever test of 0.1% FS on ``err_pct`` rejects harmless levers,
       since five runs of one point that differ only in rounding gave 0.18
       to 1.23% FS.
     - serious
     - ``err_pct`` is left out of the lever test (its rows still hold it).
       The mean ``count_err_pct`` of each range stays within 0.05% FS of
       the baseline and every point within 0.2% FS.
     - Design notes, section 1.12.
   * - T2
     - Levers compared each with the run before it can add up past a row
       while every test passes.
     - serious
     - Every lever is compared with the CI run at commit 866bb0d.
     - Design notes, section 1.12.
   * - T3
     - One event in 21 runs cannot show a doubled rate of mid-cycle
       events, and one event moves about 0.23% FS at zero input.
     - serious
     - The final set of levers is run once over ``make dc_mismatch`` at
       both inputs and zero, its events counted against the last recorded
       count.
     - ``make dc_mismatch`` (datasheet, section 5.7).
   * - T4
     - A budget of 80 minutes on two cores fails on a machine of this
       kind that ran the benches 2.55 times slower.
     - serious
     - 50 minutes on two cores and 25 on eight, a factor of 2.4 kept.
     - CI timed on two cores (datasheet, section 5.6).
   * - T5
     - Shortening the model's block simulations inside ``dc`` moves the
       model's curve near the clamp and ``model_sndr``, which a test of
       transistor figures cannot see.
     - serious
     - Such a lever must keep ``agree_pct`` within 0.1% FS and
       ``sndr_db`` within 0.2 dB; the noise analysis, which the model of
       ``dc`` does not use, goes first.
     - Design notes, section 1.12: the noise analysis was left out, and
       shorter ring-curve windows were not taken.
