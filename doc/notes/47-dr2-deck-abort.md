# DR-2 deck stopped at the first in-phase injection

- **Failed:** with the reference through a clock buffer and the core's loads on
  `fb`, `benches/review/dr2.sp` (case f32_early, tt) stopped at the second reference
  edge of its case run, where the reference and the ring's 16th edge coincide:
  "Timestep too small" at 10.02 ns, with trapezoidal integration, whether the
  reference came from a pulse source limited to three pulses or from three pulse
  sources in series, and with the edges moved 1.3 ps off the step grid (runs
  `decks/dr2_1`, `decks/dr2_1b`).
- **Cause:** not found. The same edge passes in `benches/unit/div16_ring.sp`
  at k = 0, so it is tied to this case (k = 62, vc = 0.30 V).
- **Fix:** the deck integrates with gear. Case f32_early then runs in 4.5 minutes
  (run `decks/dr2_1c`): no missed injection, but every cycle launched after the
  ring has waited is 47 to 53 ps longer than the ring's own (303 ps), against
  the 1 ps that the review allows; an in-phase injection is 2.1 ps short. This is
  the failure of design note 14, now larger, and it stays open.
