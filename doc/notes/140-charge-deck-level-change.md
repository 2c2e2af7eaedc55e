# Charge table: a level changed under the running ring upsets the detector

- **Failed:** the first form of the charge deck held the three levels (low trip, `vm`, high
  trip) in one transient and ramped vc from one to the next inside a reference cycle. At tt
  (design runs of the model fit on this branch, schematic, 2.5 ps step) the cycle of the
  change came out late by +74 ps at -40 C (planned -0.3 T_out, so early), the next cycle read no
  `fb` rise within half a period of `ref` (+229 ps) and carried +39.6 fC, and the one after
  that carried +37.1 fC at an error of -23.3 ps, against -0.09 fC at -4.9 ps one cycle later.
  A change with a long first interval (the slower level's 16 periods) left the ring about
  2 ns early instead, and at 125 C the next cycle still carried +41.9 fC.
- **Cause:** the converter follows vc with a lag of a few ns, so during the change the ring's
  period is neither level's, and the planned interval cannot place its edge. A ring edge
  that comes too late for `sel` is missed by the detector, and `up` then stays high for two
  cycles (about 40 fC each, the pump's up current for a whole cycle).
- **Fix:** one transient a level, each starting from 0 V with the ring held for nine reference
  cycles and one early cycle left out of the table. Five held cycles were too few where the
  level's code is 0 at the low trip: at tt -40 C (0.2028 V, 294 ps) the first cycles carried
  +19.9 to +39.1 fC at errors of -159 to -13 ps, and at ss -40 C (0.1874 V) no cycle of the
  level was usable; with nine the tt level reads -0.56, -0.08, +0.10, +0.16 and +0.23 fC at
  -99.3, -7.8, +24.0, +37.7 and +49.5 ps. The converter at that corner of the window needs
  about 30 ns from 0 V, as the loaded-ring deck already allows for. The fit now also fails any row whose
  charge does not rise with the error, which is what a missed edge leaves. It costs about
  40 % more simulated time than one transient for all three levels.
