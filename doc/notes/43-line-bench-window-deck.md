# Line bench spent a third of its time on the comparators

- **Failed:** the line bench took 13.9 minutes at tt, 25 C, of which the
  comparators' trip-point deck took 4.4 minutes (run `line/tt_25`).
- **Cause:** that deck ramped `vc` at 0.1 mV/ns over the whole window, up and down
  (7 us of simulated time), to find two trip points.
- **Fix:** each comparator sees its own tap plus a ramp of +-25 mV at the same
  rate (1.2 us), and the deck takes 0.8 minutes (runs `line/ss_125`,
  `line/ff_125`). Since the window edges are the preset taps, the trip points
  are only checked to lie outside them.
