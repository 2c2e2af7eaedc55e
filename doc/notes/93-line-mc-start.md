# Line bench mismatch runs: no operating point with some seeds, and a slow converter

- **Failed:** the first form of the line bench's mismatch runs started each seed from its
  operating point, with the ring's nodes set, and gave 4 ns to the first code. At ff,
  -40 C the nominal devices converged at both taps, but seed 2 at `vl` stopped with
  "Transient solution failed" and NaN at every node (design run of commit 0ea7bc8,
  schematic).
- **Cause:** the ring's DC point is a metastable balance (doc/notes/01); with some
  mismatch draws, gmin stepping does not reach it.
- **Fix:** one short run with nominal devices finds the converter's settled state at each
  tap from the operating point (from zero with 45 ns to settle where that fails, as in the
  nominal part). Every seed then starts from zero (`uic`) with the ring set and the
  converter's eight nodes at that state.
- **Failed again:** with 3.5 ns for the first code, the run at ff, -40 C gave a largest
  step of 2.38 % (seed 13, k = 0 to 1 at `vl`), and the seeds with the largest steps at
  k = 0 to 2 were the four whose line runs slowest (design run of commit ce2e9e6, 15.5
  minutes on three processes).
- **Cause:** seed 13 puts the converter about 11 % below the nominal current at `vl`. From
  the nominal state its amplifier slews there through the 150 fF compensation capacitor:
  k = 0 read 4.44 GHz at 3.5 ns, 4.29 at 9 ns, 4.261 at 15 ns and 4.253 at 24 ns, so
  every slot of that run was read on a falling bias. Seeds near nominal settle within
  0.01 % in 3 ns (seed 1: 4.9648 GHz at 3 ns against 4.9643 later).
- **Fix:** the first code waits 20 ns, where seed 13 drifts about 0.01 % a nanosecond,
  and each run reads its first code again at its end; the bench prints the largest of
  these drifts (`first_code_drift_pct`). A run then takes about 1.8 minutes in place of
  1.1. A coarse first phase at an 8 ps step to reach the seed's own state stopped with
  "timestep too small" at 0.8 ns.
- **Open:** in the run at ff, -40 C (design run of commit 74a2593) the first code was read
  again 1 ns after the jump from k = 62 back to 0, the only jump toward a faster code in a
  run. At `vl` the converter had not caught up by then (0.39 % with nominal devices, 3.1 %
  with seed 13), so the printed drift (3.11 %) is that jump's settling. The first reads
  themselves agree with the standalone run (seed 13: 4.254 GHz at 20 ns against 4.253 at
  24 ns). The re-read needs a longer wait before it bounds the drift of a run.
