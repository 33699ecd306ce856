==========================================================
Mid-cycle changes, attempt 3: 5 ns step limit
==========================================================

Change
  The channel deck's step limit went from 20 ns to 5 ns, which had cleared
  the three traced windows (copy of commit efc6f46, ``tran 2n ... 0 5n`` in
  ``benches/dc.sp``).

Runs
  ``signoff sim benches/mismatch.toml dc --corner typical --at frac=0
  --at hirange=0 --samples 10`` in that copy: the nominal run and ten
  mismatch samples at zero input.

Result
  Two of the eleven runs still moved a key within the cycle (KBP 163 ns
  after its edge in sample 3, KBM 194 ns after its edge in sample 4, which
  had moved nothing at 20 ns), against three at 20 ns. The step limit moved
  the events to other cycles and samples and did not remove them, at 12 to
  18% more CPU time (design notes, section 1.11). The row was not met.
