# Model fit: pump currents moved with the time step

- **Failed:** the detector and pump deck of the model fit (tt, -40 C, vc = 0.42 V)
  gave up/down currents of 11.9/9.8 uA at a 4 ps step and 11.0/9.9 uA at 2 ps,
  against 10.4/10.3 uA at 1 ps. A 20 ps step stopped ngspice at the first reference
  edge ("timestep too small" on the clock driver's inner node).
- **Cause:** the charge into vc over a cycle is read by integrating the holding
  source's current; the switching spikes of the pump's four switches carry charge
  of the same size as a 15 ps pulse of icp, and a coarse step integrates them
  differently in each cycle.
- **Fix:** a 1 ps step, and the currents taken from the charge's slope over
  e = -30, 0 and +30 ps (three cycles of one transient, the selected ring edge
  30 ps later each cycle), so that the spikes' charge cancels in the differences.
  The deck takes about 20 s a vc level, so the fit uses four levels (0, vl, vm, vh).
