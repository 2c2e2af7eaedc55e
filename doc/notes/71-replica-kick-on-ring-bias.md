# Lock detector: its replica kicked the ring's bias once a reference cycle

- **Failed:** with the loop open at tt, code 28, `vc` held at 0.3288 V (the 4 GHz
  point with `pd_en` low) and `pd_en` raised, the 16 output cycles of a reference
  cycle read 231.7, 268.2, 251.2 and then 249.8 to 250.0 ps: a spread of 36.5 ps and
  a free-cycle spur of -30.6 dBc (`benches/unit/openloop_pden.sp`, design run on the
  lock detector of doc/notes/66). `vbp` swung 151 mV peak to peak over the cycle.
- **Cause:** the replica cell's 112-fin starving devices sat on the ring's own
  `vbp` and `vbn`. The replica switches once a reference cycle, just after the
  injected edge, and its gate and drain charge lands on the regulated lines, which
  are inductive above the regulation loop's bandwidth. The ring's second cycle runs
  on the dipped bias. A plain capacitor on the lines peaks the converter's response
  near the reference frequency instead (0.5 pF undamped on each line: 5.97 dB on
  `vbp`, `benches/unit/vbias_peak.sp`, tt).
- **Fix:** the replica takes its bias through 100 kohm into 150 fF on each line
  (corner 10.6 MHz). The capacitors are about 20 times the replica's gate load (7.5
  fF on `vbp`, 6.3 fF on `vbn` at tt), so the replica's kick stays on them and the
  ring's lines carry only its own cells. The replica then runs on the ring's loaded
  average bias, and no decoupling is added on `vbp` or `vbn`: the converter with the
  core's loads shows no peaking (largest rise over the 1 MHz gain from 150 to 350
  MHz: -0.15 dB on `vbp`, -0.17 dB on `vbn`, tt).
- **Result:** same deck at tt with the new block, `vc` at its own 4 GHz point
  (0.3417 V): 250.83, 249.91 and then 249.92 to 249.97 ps, a spread of 0.92 ps and a
  free-cycle spur of -49.2 dBc. At ff, code 53, `vc` at 0.3552 V: 248.97, 250.58 and
  then 249.45 to 250.90 ps, a spread of 1.93 ps and -47.1 dBc. The ff spread misses
  1 ps on a scatter at the 8th, 10th and 16th cycles that is there with `pd_en` low
  too (free cycles 246.2 to 248.7 ps at 0.36 V), so it does not come from the lock
  detector; its cause is not found yet.
- **Side effect:** without the replica's 112-fin gates on them, the lines carry
  less capacitance and the ring's own kicks weaken its bias more. At the same `vc`
  the ring runs 2.6 % slower (249.6 against 243.3 ps at 0.3425 V, code 28, `pd_en`
  low), so the tt lock point at code 28 moves from 0.3288 to about 0.342 V. The line
  bench, the model's fit and the loop bench's preset find their points on the
  netlist and are not rerun here.
