# Transistor loop: the ring's count alternates between 15 and 17

- **Failed:** on the reworked blocks the loop bench never holds lock. At tt (design run on
  the blocks of 00:41) the ring makes 17 and 15 `fb` edges in alternate reference cycles,
  the timing error alternates between about +17 and -45 ps, and at cycle 46 `vc` runs to
  the rail and the ring stops. At ss (CI run of commit 33881c9) the logic's flag rises at
  cycle 68, but 96 of the 1024 output edges of the judged cycles are missing and `lol`
  is high for 77 cycles: `locked = 0`.
- **Cause:** not found yet. The first loop runs on earlier versions of the same blocks held
  the error within 19 ps over the judged cycles; the later changes were the clocked-inverter
  mux, the slvt cells and the detector's replica inputs. A 15/17 pattern points at the
  divider's count or the select's timing around the injected edge.
- **Fix:** none yet. The rows lock_typical, lock, spur and model_match stand on
  `signoff/pending` until it is found.
