==========================================================
Mid-cycle changes, attempt 2: Gear rule
==========================================================

Change
  The channel decks integrated with the second-order Gear rule in place of
  the trapezoidal rule, which rang on the latches' nodes (copy of commit
  efc6f46, ``method=gear`` in ``benches/dc.sp`` and ``benches/converter.sp``).

Runs
  A CI run of that copy, stopped once its ``dc`` runs had ended (17 of 18
  ended).

Result
  Six of the 17 nominal ``dc`` runs moved a key or a code within the cycle,
  up to four times a run, and the eighteenth (slow_cold, -60% FS,
  +/-2.5 uA range) stopped on D1 and D0 of 1 and 0, which is no code. The
  trapezoidal rule had held all 18 at commit d571cfb. A copy of one Gear
  run (typical, +60% FS, +/-10 uA range) showed the same pattern in one
  step of 7 ns: the ring's output rose, and the sampler and the register's
  master latch both flipped in the next step. The row was not met, and the
  decks kept the trapezoidal rule.
