# Divider: with the doubled wire load a late ring saw sel fall after fb

- **Failed:** the loop bench at ss with the doubled wire load (`signoff sim signoff/mdll.toml
  loop --corner ss --at cwire=0.30e-15`, design run of commit f18ad4c, schematic) locked at
  code 2, but after the one-LSB code step (2 to 3, written at edge 100) the error at the
  detector grew: +33.4, 37.8, 41.6, 46.2 and 60.2 ps at edges 102 to 106, while `vc` rose
  from 0.3264 to 0.3275 V to correct it. At edge 107 no ring edge came near `ref`, and
  `lol` followed (`locked` = 0, `code_step_err_max_ps` = -104). A repeat with `sel` and
  `selb` saved (design run of commit 1392f7d) gave the same figures.
- **Cause:** after an injected edge the mux passes `fb` again only once `sel` has fallen,
  and `sel` falls only after the 16th rise of `fb` has passed `fbb`, the reset stack on
  `pb` and the `sel` inverter, which drives the mux, ten latches, the detector, `selb` and
  a wire load from each of those 13 blocks (3.9 fF at 0.30 fF a net). In lock `sel` fell
  83 ps after the 16th rise, and `fb` fell again 118 ps after `ref`. After the code step
  the ring came 33.4 ps late, so `sel` fell at 118.5 ps, after `fb` had fallen at 112.1 ps,
  and `x` rose 24.1 ps after that fall instead of 15.7 ps. The injected cycle was stretched
  by 8.4 ps, which made the ring later at the next edge, where the stretch grew (14.0, 19.5
  and 30.5 ps at edges 103 to 105). The loop's correction could not keep up. At edge 106
  the reset stack could not flip `pb` during the high time of `fb`, so `sel` stayed high,
  `x` followed `ref` until `ref` fell, and the divider lost its count. This is the late
  edge of the injection window of DR-2: the reset must land before `fb` falls again.
- **Short deck:** `benches/unit/div16_late.py` runs the ring at code 2, the divider, the
  detector and the buffer, and places each reference edge so that the ring arrives a set
  time late. At ss with 0.30 fF the divider of commit 1392f7d let `x` rise 16.3 ps after
  `fb` fell with the ring on time, 24.0 ps with it 33.0 ps late and 70.1 ps at 48.3 ps, and
  at the next edge `sel` stayed high (`late_limit_ps` = 26.7, design run).
- **Fix:** the reset stack's `hold` and `fbb` devices went from 4 to 8 fins and the `sel`
  inverter from 6 to 12 fins. The `x` device stays at 4 fins, because 8 fins there made
  the ring's 16 cycles 17 ps longer in the short deck. In the short deck `sel` now falls
  52.3 ps after `ref` at the launch (68.1 before), and `x` rises within 1.3 ps of its
  on-time delay after `fb` falls up to the latest edge of the run, 48.7 ps late
  (`late_limit_ps` = 48.7, design run of commit 7012c5e). With 0.15 fF, where this deck's
  ring runs at 232 ps, the limit rose from 28.9 to 38.9 ps (design runs of the same
  commit, the earlier one with the divider of commit 1392f7d). In the loop `sel` falls 63 ps
  after the 16th rise at ss with 0.30 fF. The mux then passes `fb` with its free-running
  delay (18.4 ps against 15.7 before), so a late `selb` no longer shortens the injected
  cycle, and the injected edge's displacement fell at tt and ss.

| Loop bench, schematic | tt, 0.15 fF | ss, 0.15 fF | ff, 0.15 fF | ss, 0.30 fF |
|---|---|---|---|---|
| preset code | 34 | 9 | 55 | 2 |
| locked | 1 | 1 | 1 | 1 (0) |
| spur, dBc | -31.77 (-31.15) | -29.61 (-28.96) | -33.11 (-34.24) | -26.46 (-24.98) |
| power, mW | 0.8235 (0.8231) | 0.6438 (0.6435) | 1.1067 (1.1062) | 0.6611 (0.6604) |
| largest error after the code step, ps | +27.5 (+27.8) | +32.4 (+32.4) | +19.4 (+22.4) | +33.0 (-104, lock lost) |
| static error, ps | +2.62 (+3.06) | +4.15 (+4.19) | +1.85 (+1.30) | +6.16 (+4.94) |
| injected edge's displacement, ps | 6.51 (7.01) | 8.31 (8.94) | 5.17 (4.70) | 11.95 (14.03) |
| lock run, minutes | 20.4 | 18.0 | 23.7 | 16.5 |

The figures are from design runs of commit 7012c5e, one process a corner; those in
parentheses from the clean-clone CI run of commit 1a638af at 0.15 fF and from the run
of commit f18ad4c at 0.30 fF. The power rises by 0.3 to 0.7 uW with the larger `sel`
inverter.

The spur at ff is 1.1 dB worse. At ff `sel` falls 39 ps after `ref`, long before `fb`
falls at 110 ps, and the injected cycle's edges at `x` and `fb` match those of the CI run
to 0.1 ps (`x` rises 13.2 ps after `fb` falls in both). The static error rose by 0.55 ps, while the error over the judged window
scatters from cycle to cycle by several ps in both runs (-2.5 to +4.0 ps before, 0.0 to
+3.8 ps now), so the shift lies within that scatter (`loop-settling`). After the code step
at ss with 0.30 fF the error alternates as it decays (+33.0, 18.1, 29.8, 19.2, 27.6 ps at
edges 102 to 106), because a late ring's `fb` falls earlier after the injected edge
(110.6 against 117.8 ps).
