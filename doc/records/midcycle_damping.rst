==========================================================
Mid-cycle changes, attempt 4: damped trapezoidal rule
==========================================================

Change
  The channel decks damped the trapezoidal rule (``xmu=0.4`` against the
  default 0.5), which had removed the ringing and the event in a copy of the
  traced window at typical, -60% FS, +/-10 uA range (commit 8133fdf).

Runs
  The CI run of commit 8133fdf, stopped after its first twelve ``dc`` runs.

Result
  Two of the twelve nominal ``dc`` runs moved codes within the cycle:
  fast_hot at -60% FS in the +/-2.5 uA range moved KAM and KBM away and
  back 162 to 196 ns after edges 176 and 224 (four crossings), and typical
  at -60% FS in the same range moved D1 174 ns after edge 250. The
  undamped rule had one crossing in all eighteen runs. The row was not met,
  and the decks went back to the undamped rule (commit 183f528).
