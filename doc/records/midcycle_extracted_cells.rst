======================================================================
Mid-cycle changes, attempt 6: kit cells extracted from their layout
======================================================================

Change
  The kit's cell netlists carry no junction areas, and internal nodes of the
  decode gates had stood at -3.7 to +48 V in the traced runs, so the kit's
  cells were simulated as extracted from the kit's layout (capacitance only)
  in place of the kit's SPICE. A copy of the sign-off configuration, kept
  outside the project, gave each kit cell of the ``converter`` bench a
  ``[[cell]]`` entry with ``parasitics = "c"``, the kit's SPICE as its
  schematic and the kit's GDS (``libs.ref/sky130_fd_sc_hd/gds``) as its
  layout, and named all ten in the bench's ``cell`` list. They are
  ``clkbuf_4`` and ``dfrtp_1`` of the bench, ``inv_1``, ``dfrtp_1`` and
  ``xor2_1`` of the converters, and ``xor2_1``, ``nor2b_1``, ``xnor2_1``,
  ``dfrbp_1``, ``mux2_1``, ``mux2i_1`` and ``dfrbp_2`` of the decode and the
  code register. The project's own blocks stayed schematics. Note that the
  bench's netlist still carries the kit's SPICE of every cell that ``fdc``
  and ``keys`` instantiate, after the extracted cells. ngspice ignores each
  later definition of a subcircuit with a warning, and the node names in
  the log show that every instance took the extracted netlist.

Runs
  ``signoff sim`` of the ``converter`` bench at slow_cold with a 1.98 V
  supply (``--corner slow_cold --at vdd=1.98``, one core) on that copy at
  commit 866bb0d, once. It took 11 minutes 39 seconds and 700 CPU-seconds,
  the extraction of the ten cells included. The figures with the kit's SPICE
  are those of ``make crossings`` at commit bcdd5f4, whose bench, converters,
  decode and register are the same as at 866bb0d. They were not run again.
  The slow_low_passives crossing was not repeated, where an earlier run of
  the same change had given 4 mid-cycle changes, 3 counts lost and a key
  skew of +0.297 ns, against 0, 0 and -0.085 ns with the kit's SPICE.
  The ``converter`` runs at the three corners of its rows, ``dc`` and the
  mismatch runs were not made with the extracted cells either.

Result
  ====================  ===========  ===============
  Figure                Kit SPICE    Extracted cells
  ====================  ===========  ===============
  ``midcycle_changes``  0            0
  ``counts_lost``       0            2
  ``key_skew_ns``       -0.138       +0.799
  ====================  ===========  ===============

  The earlier run of this change at the same crossing had given the same
  three figures. In seven cycles of the first clamp window (rising edges
  610, 616, 620, 710, 754, 780 and 788), with D1 and D0 holding the code -1
  across the edge, KAM or KBM fell 2.3 to 2.9 ns after the rising edge. A
  register flip-flop of a key then disagreed with D1 and D0, and both keys
  of that unit stayed low for the rest of the cycle. Each fall ended
  within 5 ns of its edge, so ``midcycle_changes`` stayed 0, but the
  ringing difference of the two keys added about 20 crossings a cycle to
  each mean. Read from the run's table without those seven cycles, the
  skew is +0.006 ns. With the kit's SPICE one register flip-flop had lost its state 2 to 3 ns after an
  edge at this crossing. The two counts were lost by the P converter,
  whose output fell 131 ns after rising edge 804 with the clock low, 5.7 ns
  after its ring's output changed, so a sampler flip-flop changed state
  within the cycle and the register took the result at the next edge. The
  extracted cells made the latch events more frequent and did not remove
  them. The row was not met, and the cells stay as the kit's SPICE.
