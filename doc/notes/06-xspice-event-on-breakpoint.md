# Behavioural loop aborted at a reference edge

- **Failed:** the behavioural loop deck (XSPICE gates for divider, select, detector
  and early sampler) stopped with "Timestep too small" at 20.01 ns, the end of a
  reference rising edge, whatever the method (trap, gear), step (1 or 2 ps) or
  `minbreak`.
- **Cause:** gate delays of round values (1, 5, 10 ps) put an XSPICE output event
  within a sliver of the reference source's breakpoint; ngspice then asks for a
  2.5e-24 s step.
- **Fix:** gate delays and source corners off round values (1.1, 4.7, 5.3, 10.3 ps;
  reference delay 3.9913 ns). The same 40 ns run then completed.
