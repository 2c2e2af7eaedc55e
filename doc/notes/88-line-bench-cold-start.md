# Line bench: the 7 % step at ss, -40 C was the converter still starting

- **Failed:** the line bench printed a largest step of 7.45 % at ss, -40 C (CI run of
  commit f35be9f), far above every other corner's 0.86 to 1.41 %, and review DR-4 listed it
  as unexplained. The step was at `vl` from k = 0 to 1 (2.973 to 3.212 GHz), and k = 1 to 2
  was -2.0 %, the wrong sign.
- **Cause:** the converter starts from zero (the ring's operating point gives NaN at -40 C,
  so the deck starts with `uic`), and at ss, -40 C, `vl` its amplifier needs about 38 ns to
  bring `vbp` to its level, against the 30 ns the deck allowed. The first codes were read on
  a rising bias. A design run with 1.8 ns slots showed the same shape over k = 0 to 3
  (-6.8, -2.9, -1.5, -0.3 %; run in `/tmp`, ss -40 C, both taps, 9.9 minutes on two cores).
  A start from the operating point with the ring held by `sel` failed the same way as
  before (NaN at every node).
- **Fix:** the converter gets 45 ns before the first code. The codes now follow every
  1.8 ns and are read over two periods from 0.4 ns after each change, which still holds
  the slowest code at ss (2.29 GHz) with room, so the bench simulates 158 ns a tap in place
  of 219. At ss, -40 C the 1.8 ns slots gave f_min 2.2896 and f_max 4.9607 GHz against
  2.2899 and 4.9605 GHz with 3 ns slots.
