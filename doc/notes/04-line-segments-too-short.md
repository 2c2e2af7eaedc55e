# Line bench measured across its vc steps

- **Failed:** the first line sweep showed steps of +1.66 % and +0.21 % between
  neighbouring codes at the window's low edge (k = 55, 61) and a jump in f at k = 15.
- **Cause:** each vc level lasted 3.6 ns and the bench counted 8 periods from 1 ns in;
  below about 2.7 GHz the count ran into the next vc level.
- **Fix:** 4.4 ns a level, 0.8 ns to settle, 6 periods (enough down to 1.9 GHz).
- **Again, at the cold corners:** with 4.4 ns levels the six periods fit only down
  to 1.94 GHz, and at ss -40 C the low edge reaches 1.4 GHz: the CI runs of
  cdb1e3a and 8b95336 printed f_min 1.62 GHz there (and 1.86 GHz at tt -40 C),
  partly measured at mid-window. Cause: the level length was sized from the tt
  range. Fix: 5.6 ns levels (six periods down to 1.46 GHz), and the deck counts any
  measurement that runs past its level (`segments_overrun`); the bench fails rather
  than print it. ss -40 C, k = 62, low edge: 1.391 GHz (run l3G, codes 0/31/62),
  against the 1.624 GHz printed before.
