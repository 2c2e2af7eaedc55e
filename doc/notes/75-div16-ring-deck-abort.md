# Ring deck: check run stopped at a reference fall

- **Failed:** with the lean divider, `benches/unit/div16_ring.sp` at tt stopped at
  8.59 ns of its check run (time step too small on the reference source), at the
  reference's falling edge, so two injections were reported missed. Its tc window
  also found no tc edge in any cycle.
- **Cause:** the deck integrated with trap, which the DR-2 deck had already left
  for the same stop at injected edges. The tc window opened half a ring period after
  each injection, but the ripple divider toggles tc 127 ps after the 16th rise at
  tt (4.73 GHz), later than half a ring period.
- **Fix:** the deck integrates with Gear, and the tc window is shifted by two ring
  periods. Design run at tt: no missed injection, one tc edge in each reference cycle
  (schematic).
