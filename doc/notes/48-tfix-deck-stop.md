# T_fix deck stopped at a corner of its vc steps

- **Failed:** `benches/unit/tfix.sp` at tt stopped at 34.0 ns, the corner of its
  third vc step, with "Timestep too small" on the source that sets `vc` (run
  `decks/tfix_tt`); the first cut's deck had lost its last three levels at
  ss, 125 C the same way (run `tfix_ss125`).
- **Cause:** the step source moved `vc` by a quarter of the window in 10 ps, an
  edge that the regulated converter's input cannot follow.
- **Fix:** 200 ps ramps between the levels. The deck then runs at tt: T_fix is
  50.8 ps at k = 0 and 50.1 ps at k = 62, so T_fix/T at `vh` is 0.28 at k = 0 and
  0.23 at k = 62 (run `decks/tfix_tt2`). The fit takes the converter's supply
  current as the cell current's measure.
