==========================================================
Mid-cycle changes, attempt 1: code register
==========================================================

Change
  D1, D0 and the four keys were taken from one register of six identical
  ``sky130_fd_sc_hd__dfrbp_2`` flip-flops on the channel's clock, so that a
  sampler that moves late changes only the next edge's code (commit 037b954;
  design notes, section 1.9).

Runs
  The CI run of commit d571cfb (18 nominal ``dc`` runs, three ``converter``
  runs) and ``make dc_mismatch`` at zero input in the +/-2.5 uA range
  (commit 037b954, ten mismatch samples at typical).

Result
  Every nominal ``dc`` and ``converter`` run held ``midcycle_changes`` at 0.
  Three of the ten mismatch samples moved keys far from any clock edge
  (sample 3: KBP and KBM 14.6 ns after the falling edge of cycle 33;
  samples 7 and 10: single keys). A trace of sample 10 showed the register's
  master latch, its input gate off, flipping in one 14 ns step of the
  simulator after its input had swung rail to rail in the step before
  (design notes, section 1.11). The row was not met.
