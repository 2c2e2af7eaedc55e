# The logic never left reset in the loop deck

- **Failed:** the first loop runs with the logic in `d_cosim` (tt, code 40, 20
  reference cycles) kept `hold` high to the end: the ring was never launched and no
  timing error was measured after the first cycle. The same logic in Icarus alone,
  with the same reset, closed the loop at 41 ns.
- **Cause:** the reset pulse of the register port's `d_source` table started at
  10 ps and then at 0.1 ns, before ngspice's first time points had moved past it;
  the event was dropped and Icarus never saw `rst_n` fall, so the logic's state
  stayed unknown. A pulse from 0.2 ns on is delivered (checked with a four-signal
  deck: 0.1 ns lost, 0.2 and 0.3 ns seen).
- **Fix:** the bench pulls `rst_n` low from 0.3 to 0.7 ns, ahead of the first
  reference rise at 1 ns; a probe of `hold` in the run then shows the release and
  the launch on the tenth reference edge.
