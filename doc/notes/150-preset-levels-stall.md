# Loop preset: the far vc levels stall the ring and never give a steady period

- **Failed:** with the preset deck's four levels at 10 and 30 mV either side of the code
  search's estimate, the free period of a level was never steady from one reference cycle
  to the next. At ff (code 55, 2.5 ps step, design run) the per-cycle free periods read
  270.9 ps, none, 270.6 ps, none at the lowest level, and 257.9, none, 255.2 ps at the next.
  In the cycles marked none the ring stopped for about 2 ns and fewer than four free `fb`
  intervals were left. At tt the first level read 441, 295 and 271 ps in its three cycles.
  The deck had read each level as the median over its last two cycles, so it mixed running
  and stalled cycles, and the last cycle of each level also held the next level's step.
- **Cause:** 10 mV is about 110 ps of error at the detector a reference cycle (16 K_T is
  about 11 ps/mV at ff). A ring late by more than about T_out/4 misses the injection and
  waits for the next reference edge, and the stall moves its bias, which then takes
  cycles to recover. The first level also carries the launch from the `uic` start.
- **Fix:** the levels sit 15, 9 and 3 mV above and 3 mV below the estimate, fastest first,
  because the fast side never stalls. A level is read only from the cycle at which two
  successive free periods agree within 0.02 ps, each cycle taken from one `vc` step
  boundary to the next. A level where the ring stalls in any cycle is left out, and the
  quadratic needs three levels. The bench says when a level never agrees. In the design runs
  of the fix (tt, ss, ff, 2.5 ps step) the first level never agreed within its five cycles
  (the launch). Of the other nine levels six agreed after two or three cycles, and three
  never did, with successive periods 0.04 to 0.87 ps apart. At tt the first level was left
  out, because its half-parked first cycle counted as a stall. That cycle is now dropped.
