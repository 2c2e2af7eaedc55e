# Jitter bench: an edge next to a kick read the next kick's shift

- **Failed:** in the first ISF runs (tt, 200 aC kicks, doubled run beside them) two kicks read
  shifts that made no sense: the doubled run read 78 times the single run's shift for the
  `y` kick at phase 0.413 and -0.24 times it for the `fb` kick that followed, with a residual
  of 2.15 ps between the last two edges before the next kick.
- **Cause:** the last `fb` edge before a kick was taken up to 2 ps before it, half the pulse's
  base, so where the next kick fell just before an `fb` crossing (the `fb` kick at phase 0.48,
  the falling edge at 0.49) that edge had already moved with the next kick.
- **Fix:** every edge used for a kick lies at least half the pulse's base plus 5 ps (7 ps) from
  the kick it precedes (`GUARD` in `benches/jitter.py`, `measure.kick_shifts`). The same runs
  then read ratios of 1.94 to 2.18 at every kick above a quarter of the largest shift, with
  residuals under 0.04 ps.
