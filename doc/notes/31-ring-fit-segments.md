# Model fit: ring periods ran past their vc level at the cold end

- **Failed:** the ring deck of the model fit stopped with "ring period for k=62
  level 0 bad or past its level" (tt, -40 C): at vc = vl and k = 62 the period is
  444 ps, and six periods after 0.6 ns of settling did not fit in a 2.8 ns level.
  The ring runs slower at -40 C than at 125 C at the window's low edge.
- **Cause:** the level length was set from the 125 C periods.
- **Fix:** 3.0 ns levels with four periods measured; each measurement still
  reports how far it ran past its level, and the fit fails on any overrun rather
  than mixing two levels.
