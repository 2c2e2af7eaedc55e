# The model's ring is fitted on its own converter

- **Failed:** the model's line was 12 to 21 % faster than the line bench, because the fit
  held `vbp` and `vbn` at the converter's unloaded DC outputs (`doc/notes/69`). The
  loaded fit tried there took about 4.5 minutes a temperature end, too long for the
  model bench's budget of 6 minutes a corner-supply point.
- **Cause of the slow fit:** that deck started with `uic`, so the converter began from
  0 V and needed 30 ns to settle. Started from its operating point (no `uic`, only the
  ring's three nodes set by `.ic`), the converter settles on the ring's load within
  0.1 % in 7 ns, and a code step settles within 0.3 % in 2.5 ns.
- **Fix:** `scripts/modelfit.py` runs the ring on its own `mdll_v2i`, one run a level at
  `vl` and `vh`: k = 0 for 7.5 ns, then 31 and 62 for 4.5 ns each, three periods at the
  end of each slot. The line T = T_fix + K/i(vc) passes through both levels, with i the
  unloaded converter current. The unloaded ring deck still runs at the same points,
  and the model bench prints the ratio of the two periods at each.
- **Checked against a longer settle** (one level, k = 0 for 40 ns, then 31 and 62 for
  20 ns each, design runs): at tt -40 C, `vl` the short slots read 0.15 % fast at
  k = 0 and 0.3 and 0.1 % slow at 31 and 62; at ss 125 C, `vl` 0.3 % fast, 0.25 and
  0.15 % slow.
- **Result at tt** (model bench design run, 0.70 V, 5.3 minutes on two cores): the
  loaded-to-unloaded ratio is 1.21, 1.16 and 1.12 at k = 0, 31, 62 at `vl` and 1.12,
  1.10 and 1.08 at `vh` (-40 C), 1.14, 1.12, 1.10 and 1.06, 1.05, 1.04 (125 C). The
  model's line at -40 C reads 3.72, 3.065 and 2.599 GHz at `vl` for k = 0, 31 and 62,
  against 3.711, 3.071 and 2.60 GHz from the line bench's ring deck (design run of
  `benches/line_ring.sp` at tt -40 C, `vl`, codes 0 to 31, and the CI run of commit
  76b4d5c for k = 62), and 5.43 and 4.623 GHz at `vh` for k = 0 and 31 against
  5.420 and 4.616 GHz (the same deck at `vh`, codes 0 to 31). Every point is within
  0.3 %.
- **Result at ss and ff** (model bench design runs at 0.665 and 0.735 V, 5.5 and 5.6
  minutes): the model's f_max at k = 0, `vh` is 4.584 GHz at ss -40 C and 4.599 GHz
  at ss 125 C against the line bench's 4.57 and 4.59 to 4.60 GHz, 6.329 and 6.692 GHz
  at ff -40 and 125 C against 6.34 and 6.70 GHz; its f_min at k = 62, `vl` is 2.972
  and 3.14 GHz at ff -40 and 125 C against 2.97 to 2.98 and 3.14 to 3.15 GHz. The
  ratios run from 1.21 (ss -40 C, k = 0, `vl`) down to 1.03 (ff 125 C, k = 62, `vh`).
- **Time:** a point at tt 0.665 V took 7.9 minutes with the machine's eight cores
  oversubscribed (load average 8.7), the pump decks about 2.6 and the loaded ring 2.4 minutes
  a temperature end. The earlier fit's four pump decks alone took 4 minutes a
  temperature end (design run at tt, 0.70 V, 1 ps steps).
