# Transistor loop: the ring's count alternates between 15 and 17

- **Failed:** on the reworked blocks the loop bench never holds lock. At tt (design run on
  the blocks of 00:41) the ring makes 17 and 15 `fb` edges in alternate reference cycles,
  the timing error alternates between about +17 and -45 ps, and at cycle 46 `vc` runs to
  the rail and the ring stops. At ss (CI run of commit 33881c9) the logic's flag rises at
  cycle 68, but 96 of the 1024 output edges of the judged cycles are missing and `lol`
  is high for 77 cycles: `locked = 0`.
- **Cause:** found by reading the run edge by edge: the injection mirrored the ring's
  phase instead of resetting it (doc/notes/63). The 15/17 count was the bench's
  window catching the 16th edge on either side of the reference edge.
- **Fix:** the cells of doc/notes/63. The tt design run on them then settled to a
  static error of -4.1 ps and raised `locked` 70 cycles after the launch, and lost it
  at cycle 139 for another reason (doc/notes/64).
