# A calibration trial at ff stopped on the hold node

- **Failed:** the loop bench at ff, -40 C stopped in its second calibration trial
  (k = 48) at 9.27 ns, after the launch, with "Timestep too small (6.25e-24 s):
  trouble with node hold"; no source had a breakpoint there.
- **Cause:** a high-impedance node (hold, behind its 1 kohm driver onto the
  divider's gates) with nothing to ground but gate capacitance lets the step
  control chase a sliver; trap and gear both stopped there at a 5 ps maximum step.
- **Fix:** every bench runs with `rshunt = 1e10` (10 Gohm from each node to
  ground: 50 pA at vc = 0.5 V, 0.02 ps of static offset with the pump's 10 uA,
  far inside the 1 nA leakage budget). The same trial then ran clean; a 2 ps
  maximum step or `trtol = 10` also cured it, at 2.5x the time or with looser
  truncation control.
- **Again:** at ff, k = 56 the same stop came back at 9.19 ns with `rshunt` (trouble
  with node hold, and with hold driven ideally, with pre0): the trouble node is only
  the high-impedance gate node next to a sharp event inside the core. The loop
  bench now also runs with `trtol = 10` (truncation-error control eased; the 5 ps
  maximum step still bounds every step), which ran that trial clean; a 2 ps maximum
  step would cost 2.5x the time.
