# Loop preset: the balance run's first cycles miss ring edges

- **Failed:** the first balance run (pd_en high, `vc` held at the lock point, the ring
  launched at reference edge 2, the zero offset first) stopped with "a cycle without a ring
  edge" at ss and ff. The errors of the first five cycles at ss read +37 ps, none, -8.1,
  -0.03 and -1.9 ps, and the charge into the `vc` source was 7.7, 35 and 33 fC a cycle
  (ff 51, 53, 51 fC) against about 0.1 fC once running. The pump's up output stayed on for
  about 4 ns at about 16 µA (ss) and 25 µA (ff).
- **Cause:** two cycles of park after the `uic` start do not settle the converter and the
  lock detector's replica, so the ring runs at about 400 ps a cycle for its first cycles
  after the launch. Its 16th edge then comes after the next reference edge, and the detector
  holds up for a whole period. The lock run parks for ten cycles and does not show it.
- **Fix:** the balance run parks for four cycles, opens with the +12 ps offset (six cycles)
  so that the launch falls outside the lock point's own reading, and reads each offset
  after its last missed ring edge. The runs of the fix read the zero offset steady at ff and
  within 0.35 ps (ss) and 0.65 ps (tt) over its last cycles.
