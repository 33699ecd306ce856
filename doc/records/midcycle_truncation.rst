==========================================================
Mid-cycle changes, attempt 5: tighter truncation error
==========================================================

Change
  With a relative tolerance, the trapezoidal truncation estimate of ngspice
  (read in a public copy of its source) accepts a step in which a device
  charge jumps by any amount, as long as ``trtol * reltol`` is above about
  0.0056 (at 3e-3 and the default ``trtol=7`` it is 0.021, and the step
  after it may grow by 1.7 times). A latch that flips within one step is
  such a jump, so ``trtol=1.8`` (0.0054) should reject it and retry shorter.
  The channel deck took ``trtol=1.8`` beside its other settings, everything
  else as at commit bcdd5f4.

Runs
  The decks of the runs of ``make dc_mismatch`` at +/-60% FS of commit
  d39d619 (same circuits as bcdd5f4) were run again with that one option:
  mismatch samples 4, 5, 8 and 9 and the nominal run, at both inputs and in
  both ranges, 20 runs at typical. ``midcycle_changes`` was read from each
  table with the project's own ``channel::midcycle_changes``.

Result
  At 20 ns steps and ``trtol=7`` these 20 runs had moved a key in seven
  (samples 4, 5, 8 and 9 and the nominal run at -60% FS, +/-10 uA). With
  ``trtol=1.8`` eight of the 20 moved keys, one to four crossings each, all
  at +60% FS: six of the 16 sample runs and the nominal runs of both ranges.
  A 44.6 us window of the channel took 38% more CPU time with that setting.
  Copies of two events, with every node written at every time point, showed
  the same order as before: a converter's sampler changed in the step after
  the ring's output swung rail to rail, and the register's master latch
  flipped one step after its input did. In those steps internal nodes of the
  decode gates (between two off transistors) stood at -3.7 to +48 V. The
  device models start each time point from terminal voltages extrapolated
  along the last step, so a device on a node that has just jumped is first
  evaluated as if the jump went on, which no tolerance setting switches off.
  The row was not met.
