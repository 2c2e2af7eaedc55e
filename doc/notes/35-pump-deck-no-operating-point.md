# Model fit: no operating point for the pump deck at the window's top

- **Failed:** at ss, 0.70 V, -40 C the detector and pump deck, which stepped vc
  through its levels with `alterparam` and `reset` in one ngspice process, stopped at
  vc = 0.511 V ("Transient op failed, timestep too small"); the operating point was
  NaN at every node, while 0.50 V converged. One transient that ramped vc between the
  levels instead solved, but its first cycle after each ramp read up to 2.7 times the
  current (the pump's matching loop still settling), so it was dropped.
- **Cause:** not found; the failure depends on the exact vc and follows the reset
  between levels.
- **Fix:** one deck a level, each with its own operating point. A level where the
  operating point still fails is moved 5 mV into the window (at most twice), the log
  says so, and the table keeps the level that was used. The run at ss 0.70 V then
  converged at every level without a move.
