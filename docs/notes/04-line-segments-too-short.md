# Line bench measured across its vc steps

- **Failed:** the first line sweep showed steps of +1.66 % and +0.21 % between
  neighbouring codes at the window's low edge (k = 55, 61) and a jump in f at k = 15.
- **Cause:** each vc level lasted 3.6 ns and the bench counted 8 periods from 1 ns in;
  below about 2.7 GHz the count ran into the next vc level.
- **Fix:** 4.4 ns a level, 0.8 ns to settle, 6 periods (enough down to 1.9 GHz).
