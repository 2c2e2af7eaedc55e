# Detector: a set pulse that set nothing, and a floating stack at -40 C

- **Failed:** (1) with up/dn taken straight off the latch node, the reshaper's set
  pulse could not flip the latch, and the pump deck's charge at zero error read about
  0, which looked like a perfect result; (2) the detector's operating point failed at
  ff, -40 C; (3) the reset overlap (both outputs high) was 50-65 ps.
- **Cause:** (1) the outputs loaded the latch node beyond what the pulse could pull;
  (2) the NAND stack node floats when ref = sel = 0; (3) two slow delay inverters in
  the reset path.
- **Fix:** (1) the latch node is buffered and the outputs come from the buffer (seen
  on the waveforms, not only in the charge); (2) a 1-fin PMOS on the stack node,
  gated by sel; (3) the delay inverters removed and the reset gates sized up: 38 ps
  at tt, 52 ps at ss (pump deck `benches/unit/pfd_cp.sp`).
