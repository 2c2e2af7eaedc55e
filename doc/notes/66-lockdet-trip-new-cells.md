# Lock detector: trip below T/4 on the new cells

- **Failed:** `benches/review/dr3.sp` at tt on the cells of doc/notes/63: the lock detector
  trips at 0.90 and 0.97 of T_out/4 at k = 0, 0.76 and 0.86 at k = 31, 0.79 and 0.74
  at k = 62, against 0.85 to 1.15 (it was 0.91 to 0.99 on the earlier cells).
- **Cause:** the replica is one cell with bank A on code A. On the new cells the
  starving drains are most of a node's load, and the ring's period grows with both
  banks (units of 2 and 3 fins) by 44 % from k = 0 to 62, the replica's delay by
  about half that. The cell does not invert any more, so the replica takes its edge
  from a new inverter on the latch output.
- **Fix:** not yet taken. Design runs of `benches/review/dr3.sp` at tt: a replica bank of
  6-fin units on code A gave 0.79 to 0.97; with its input inverter also cut from 6 to
  2 fins, 0.83 to 1.00 (k = 31, ring late, still under 0.85). A slower start still
  would add the few ps that are missing. The row stands on `signoff/pending`.
