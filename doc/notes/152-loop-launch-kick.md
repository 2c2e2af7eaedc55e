# Loop bench: the launch moves vc by 1 to 3 mV, so a balance-point start is lost

- **Failed:** started at the balance point from the preset's open-loop run, the lock runs at
  a 2.5 ps step still did not settle by the judged window (cycles 40 to 55): `settled = 0`
  with neighbours' means up to 0.73 ps (tt), 0.53 ps (ss) and 0.64 ps (ff) from the
  window's mean (design runs, code 34, 9 and 55). The error two edges after the launch was
  +4.3 ps (tt), -2.4 ps (ss) and +25.3 ps (ff), against balance errors of +3.4, +5.3 and
  +2.1 ps, and the next edge read +19.5, +16.0 and +20.7 ps. It then decayed with the loop's
  own time constant (18.9, 25.8 and 10.4 cycles after the period step), and at ss the window
  still fell from 7.41 to 6.35 ps.
- **Cause:** `vc` does not stay at its initial value. The `uic` start moves it up by 0.7 mV
  (tt), 0.6 mV (ss) and 1.35 mV (ff) within the first 0.1 ns. At the first comparison after
  the launch (edge 11) the detector finds no ring edge within half an output period, and one
  down pulse of about an output period pulls `vc` by -2.55 mV (tt), -1.79 mV (ss) and
  -4.29 mV (ff). The preset's open-loop runs hold `vc` with a source and do not show it.
- **Fix:** before the lock run the bench runs the same deck to two cycles after the launch
  (the launch run, about 2.5 minutes) and reads how far `vc` has moved by then (-1.84 mV at
  tt, -1.24 mV at ss). The lock run's initial `vc` is set that much the other way, so that
  `vc` is at the balance point once the launch has passed.
