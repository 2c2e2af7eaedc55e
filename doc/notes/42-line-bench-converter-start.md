# Line bench read the ring before the regulated converter had started

- **Failed:** with the regulated converter in the tree, the line deck (one run a
  code, 0.8 ns to settle at each tap) gave 2.05 GHz at `vl` and 2.10 GHz at `vh`
  for k = 0 at tt, 25 C, and no figure at all for k = 62 at `vh` (run
  `pts/X1_tt_0`), where the settled ring runs at 2.89 GHz at `vl`.
- **Cause:** every run starts from zero (the ring's operating point does not
  always converge), and the converter's amplifier takes about 14 ns to bring
  `vbp` to its level from there (ring at k = 0, `vl`: 2.07 GHz at 3 ns, 2.62 GHz
  at 12 ns, 2.88 GHz from 16 ns on; run `settle`).
- **Fix:** one run a tap. The converter gets 30 ns to start, then the codes follow
  one another every 3 ns, driven by pulse sources that count like the logic's
  code, and the ring is read over four periods from 0.5 ns after each change. A
  code that cannot fit four periods into its slot is reported as an overrun, and
  the bench fails. The two taps run side by side, so the bench takes about the
  time of one run.
- **Again, at ss, 125 C:** with 16 ns to start, codes 0 and 1 at `vl` read 3.00
  and 3.04 GHz against 3.05 GHz for code 2 (a step of -1.4 %; run `line3/ss_125`):
  at the window's bottom and 125 C the amplifier needs about 25 ns. The deck now
  waits 30 ns.
