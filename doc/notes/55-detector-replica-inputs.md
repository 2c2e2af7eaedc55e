# Detector: a sharp reference edge compared with a slow ring edge

- **Failed:** the detector took `ref` (12 ps edge) and `fb` (66 ps) straight into
  identical NAND gates: ref to its gated edge 14.6 ps, fb 26.0 ps, which was
  -11.4 ps of the -13 ps static error at tt (review FC-2).
- **Cause:** a gate's delay depends on its input edge, and the two inputs have
  nothing alike but the gate.
- **Fix:** each input first passes a copy of the injection mux (ref in the `sel`
  state, fb in the `selb` state) loaded like `x`, then identical NOR gates enabled
  by `sel`. With a 5 ps reference edge and a 64 ps ring edge
  (`benches/unit/pfd_paths.sp`, tt) each copy falls within 0.26 ps (ref) and
  0.39 ps (fb) of the real mux output, and the gated edges trail `x` by 7.4 and
  8.6 ps: 1.2 ps of skew left at tt and 0.65 ps at ss, against 11.4. The NOR
  gates' PMOS went from 4 to 8 fins (threshold nearer vdd/2), which took the skew
  from 2.6 to 1.7 ps on an 85 ps ring edge.
- **Still open:** the rest comes from the gate, whose delay still depends on how
  fast each copy falls; the 0.5 ps budget holds at the copies' outputs, not yet
  after the gates. At ff, -40 C the deck finds no operating point.
