# Ring: the injected edge remembers the ring's phase

- **Failed:** the transistor loop never held lock (doc/notes/62). At tt with the
  loop at rest (`vc` moving by 0.3 mV a cycle) the timing error alternated
  between about +17 and -45 ps from one reference cycle to the next. Read edge by
  edge, the free ring periods were right (249.3 ps) but the first ring edge after
  each injection moved by -1.25 ps for every ps that the ring had been late before
  it: the injection did not reset the ring's phase, it mirrored it. With that gain
  beyond -1 the alternation grows until a late ring loses its 16th edge and the
  divider stalls for a reference period. `fb` swung only from 0.11 to 0.55 V: a
  triangle, never at a rail.
- **Cause:** two effects in the current-starved cell. (1) Its slvt switches were
  driven straight by the previous slow node, so the cell began to move when its
  input was only about 0.15 V into its swing, long before that node had settled;
  each node was reversed while still ramping, and its level at the reversal carried
  the ring's phase. (2) The starving device sat at the rail and the switch at the
  output, so the node between them kept a charge that depended on how long the
  switch had been off, and dumped it into the output at the next edge.
- **Fix:** each cell now has an input inverter (8 + 8 fins, lvt, threshold near
  mid-rail), so a slow node has crossed half way before the next switches move,
  and the switches sit next to the rails with the starving devices next to the
  output. The starving drains then load the output, so the cells' starving devices
  went from 56 to 112 fins (7/3 of the converter's current; 200 fins made the ring
  slower), the fixed load went (0 fins, from 276), the units grew (bank A 2 fins,
  bank B 3) and the converter's resistors fell to 1053 and 7500 ohm, which puts
  k = 30 at 4 GHz at mid-window at tt (250.5 ps). Design runs at tt, code 30, the
  reference edges moved at random by up to +-12 ps: the first edge after an
  injection moves by -0.08 ps a ps of ring error around lock and -0.15 at +25 ps
  (it was -1.1 to -1.25); `fb` swings from 0.00 to 0.70 V. The input inverters are
  fixed delay: T_fix grows (model bench).
- **Still open:** a ring late by 50 ps still loses its 16th edge and stalls for a
  reference period (the same run with +-30 ps); DR-2 keeps that case.
- **Still open, cost:** T_fix grew with the input inverters (the model bench's T_fix/T
  is 0.41 to 0.76), so range_high misses at ss, 125 C (4.60 GHz nominal) and the
  bandwidth spreads 4.4x. Design runs at ss, 125 C with slvt input inverters: k = 0 at
  `vh` reaches 4.77 GHz (209.5 ps), k = 62 at `vl` stays at 2.30 GHz; not taken yet,
  because the loop runs of this change were made on lvt. Switches of 12 fins made the
  ring slower (their drop degenerates the starving devices), 48 fins with 16-fin
  inverters faster at both ends alike.
