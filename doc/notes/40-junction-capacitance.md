# Junction capacitance took a fifth off the ring's top frequency

- **Failed:** with junction areas and perimeters on every ring-side device (rule in
  the ring guide), the open-loop ring at tt, 25 C, k = 0 dropped from 3.78 to
  3.16 GHz at `vl` and from 6.05 to 4.93 GHz at `vh` (line deck at one code, runs
  `base_tt` and `s1_tt`, first-cut netlists otherwise unchanged).
- **Cause:** the cards had computed no junction capacitance at all, because
  `asej`, `adej`, `psej` and `pdej` default to zero. A 24-fin switching device has
  about 0.6 fF of sidewall junction on its drain, and the first-cut bank put 31
  unit switches, each with its own junction, on every cell output.
- **Fix:** every device carries its junction parameters from its fin count, and
  `benches/unit/junction.sp` prints three of them from the operating point at tt
  (cell switches 0.57 and 0.68 fF, bank bit-4 switch 0.39 fF). The bank went to
  one device a bit, which also cuts the switches' junction on the cell output;
  the range was then re-centred (note 41).
