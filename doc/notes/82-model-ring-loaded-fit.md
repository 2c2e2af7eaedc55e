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
  76b4d5c for k = 62), and 5.43 GHz at k = 0, `vh` against the line bench's 5.42 GHz.
  Every point is within 0.3 %.
