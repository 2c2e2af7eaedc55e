# Ideal code sources on gates stopped runs at breakpoints

- **Failed:** the T_fix deck (ring at k = 0, vc stepped over six levels) stopped
  every time at 13.2 ns, a corner of its vc source, with "Timestep too small
  (5e-24 s): trouble with node va4b#branch", whatever the method (trap, gear), the
  solver (KLU) or the minimum step; the trouble node was always one of the ideal
  sources that hold the code bits on the bank switches' gates.
- **Cause:** an ideal voltage source straight onto gates takes the gates' coupled
  charge as a branch-current spike at each edge of the ring; at a breakpoint ngspice
  then cuts its step to nothing. A 2 ps maximum step hid it; 4 ps did not.
- **Fix:** the benches drive the logic's outputs (code bits, hold, preset, pd_en)
  through 1 kohm, as a gate's output would; the same deck then ran at 4 ps
  (tfix k = 0: T = 309.8, 243.0, 203.9, 180.5, 167.3, 161.0 ps at vc = 0.30 to
  0.546 V). The reference stays an ideal source, as the specification has it.
