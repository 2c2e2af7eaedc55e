# Jitter bench: the doubled run met its kicks at other phases

- **Failed:** the linearity check read up to 9.8 % between twice the single shift and the
  doubled shift at the `x` kicks near its edges (tt, `x` at phase 0.542: -0.232 ps at 50 aC,
  -0.510 ps at 100 aC in the doubled run), although two kicked runs with 50 and 100 aC into
  `x`, and the same kicks into `y` and `fb` before it, gave -4646 and -4642 s/C there.
- **Cause:** every kick moves the ring for good, so by the 19th kick the kicked run was 0.7 ps
  late and the doubled run 1.4 ps late, and the doubled kick met the ring 0.7 ps earlier in
  its cycle, on the steep side of the `x` node's sensitivity. The phase of each kick was also
  read on the reference run, which puts the kicked run's samples up to the same amount off.
- **Fix:** each kick's phase is read on the kicked run's own `fb` edges, and each doubled kick
  comes later by the kicked run's accumulated shift, so that the doubled run, late by twice
  that, meets it at the kicked run's phase (within 0.02 to 0.03 ps). The check then read
  -0.42 % (tt) and 0.06 % (ss) on Σh² of the 24 doubled kicks, and 3.8 and 4.4 % at the worst
  single kick (design runs, schematic).
