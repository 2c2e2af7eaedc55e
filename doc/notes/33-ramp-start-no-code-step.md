# Model bench: the temperature ramp made no code step

- **Failed:** the ramp run at tt (250 MHz, -40 to 125 C in 200 us) started at k = 0,
  vc = 0.385 V and ended at 0.355 V with no code step, so it did not exercise the
  tracker.
- **Cause:** the start was chosen at a tenth of the preset window (vl to vh) from
  the edge that a mid code drifts toward. At tt the drift runs toward vl at low codes
  and toward vh at high codes (the ring is faster hot at vl, slower hot at vh), the
  lowest lock point at 250 MHz is 0.385 V, and the comparators trip 35 mV outside
  the preset taps.
- **Fix:** the start is a tenth of the tracking window (the comparators' trip
  points) from the edge that the starting code's own drift moves it toward, at the
  code that comes nearest. At tt this is k = 60 at 0.525 V, and the ramp makes 8
  code steps.
- **Still open:** with the converter and pump redesigned (tree of 23:36, tt 0.70 V),
  the lock points at 250 MHz lie between 0.286 V (k = 0) and 0.375 V (k = 62), the
  comparators trip at 0.203 and 0.459 V, and the drift over the whole ramp is 3 to
  9 mV toward the low trip at every code. No start reaches a tenth of the window from
  an edge, so the ramp makes no code step (ramp_code_steps = 0 at all three tt
  supplies); the bench prints the start it used.
