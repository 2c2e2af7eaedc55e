# Range did not close at the hot corners

- **Failed:** with rvt switching devices and the window at 0.46..0.78 vdd, the line
  (codes 0, 31, 62, window edges at the ladder's ratios) reached only 4.51 GHz at
  ss 125 C while ff 125 C could not go below 3.40 GHz: the two need
  f_max(ss) / f_min(ff) >= 1.5, and it was 1.33.
- **Cause:** at 125 C the switching devices are weak, so the part of the period that
  no current controls (T_fix) grows and the window's frequency span shrinks (k = 31:
  1.44x at ss 125 C against 2.0x at ss -40 C); the supply-ratioed ladder moves the
  window down at ss (0.665 V) and up at ff as well.
- **Fix:** lvt switching devices of 24 fins (T_fix down; window span at ss 125 C
  1.44x -> 1.51x) and a wider window, vl = 0.42 vdd (vm = 0.60 vdd): with the fixed
  load at 200 fins ss 125 C then reached 5.14 GHz and ff 125 C went down to 3.24 GHz
  (1 % short), so the fixed load was set to 210 fins to share the margin between the
  two. The full figures are the line bench's.
