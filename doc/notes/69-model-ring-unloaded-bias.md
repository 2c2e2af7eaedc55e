# The model's line is 12 to 21 % fast: its ring is fitted on the unloaded bias

- **Failed:** the model's line disagrees with the line bench at every corner (CI run
  of commit 76b4d5c, nominal supply): at k = 62 and `vl` the model gives 2.92 GHz at
  tt -40 C against the line bench's 2.60 GHz; at k = 0 and `vh` 6.07 against 5.42
  GHz (tt -40 C) and 5.33 against 4.57 GHz (ss -40 C); at ff -40 C 3.29 against 2.97
  GHz at k = 62, `vl`. The model therefore places the 4 GHz lock point at a higher
  code than the transistors (k = 62 at ff -40 C, where the loop bench's preset finds
  53), finds no code for 200 MHz at ff (relock case c runs out its 8.7 us, cold start
  2 of 4), and judges bandwidth at lock points the transistors do not use.
- **Cause:** the fit's ring deck (`scripts/modelfit.py`, `deck_ring`) holds `vbp` and
  `vbn` at the converter's DC outputs from a sweep of the converter alone. On its own
  converter the running ring kicks both bias lines through its 112-fin starving
  devices' gate capacitance, and the converter settles with a weaker bias. Design
  run at tt -40 C, k = 62, `vl` (the fit deck with the converter in place of the
  bias sources, 90 ns): average `vbp` 11.6 mV higher and `vbn` 8.2 mV lower than
  unloaded, period 384.3 ps against 342.2 ps, settled within 20 ns. The ratio of
  loaded to unloaded period depends on the code: 1.21 at k = 0, 1.17 at 31, 1.13 at
  62 (tt -40 C, `vl`), since a faster ring kicks more often.
- **Tried:** a fit deck with the ring on its own converter, one run a window level
  (30 ns to settle, then k = 0, 31, 62 for 3 ns each): about 4.5 minutes a
  temperature alone, against about one. A 20 ns settle left k = 0 at `vl` 2.7 %
  fast; stepping vc between levels inside one run stopped ngspice at 125 C (timestep
  too small). Model bench design runs with it at all 9 points (`signoff sim ... model
  --corner tt,ss,ff`, 8 cores shared, about 17 minutes a point):
  bandwidth tt 3.80 to 6.48, ss 2.70 to 4.61, ff 5.98 to 11.56 MHz; relock tt 0.84,
  ff 0.835 us, ss 5.7 and 5.8 us at 0.665 and 0.70 V (case d: 300 MHz asks for
  4.8 GHz, beyond the ss line, as the line bench's 4.59 GHz at ss 125 C says); cold
  start 4 of 4 at tt and ff, 2, 3 and 4 of 4 at ss; ramp no unlock (largest error
  up to 49 ps at ff); no-fit flagged everywhere. The loop bench's model side
  against the transistor parts of the CI run of 76b4d5c: ss 12.95 % (was 29.8 %),
  tt 33.7 % (part c; was 10.7 %), ff 46.7 % (part a; 45.6 % on the committed fit).
  The logic bench on its tt parameters fails 7 checks: ramping the reference down,
  the error grows from -5 to -71 ps while vc falls from `vl` to the low trip (at
  tt 25 C, k = 29 the line now spans 319 ps at `vl` to 392 ps at the trip), so lock
  is lost at 161 MHz before the tracker steps.
- **Not adopted:** the loaded fit shows a window that is wider than the loop can
  follow at its low end, a design question for the ladder and the tracker, and it
  makes the tt model's phase-step part worse. The committed fit stays on the
  unloaded bias and every model figure carries this error; the item stands on
  `signoff/pending` (`model-line-unloaded-bias`).
