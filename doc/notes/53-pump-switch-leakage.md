# Pump: slvt switches leaked 0.6 nA onto vc at ss

- **Failed:** with slvt steering switches the idle pump drew -592 pA from vc at
  `vhc` and -213 pA at `vh` (ss 125 C, `benches/unit/vc_leak.sp`).
- **Cause:** the off switch between a source and vc sees the dump switch's drop,
  about 20 mV at the window's top, and an slvt device leaks nA at 125 C.
- **Fix:** lvt transmission gates for every steering switch: -68 pA at `vhc` and
  -18 pA at `vh` from the pump, net on vc with every block attached -18 pA and
  +11 pA (ss).
- **Still open:** with `ib` off (a dead converter, which its floor rules out in
  use) the unbiased pump pushed 46 nA into vc at ss 125 C (`benches/unit/cp_limits.sp`):
  the follower's output stage floated on and pulled `r` to 0.62 V. A keeper on its
  gate and a larger leaker on `r` halved that to 22 nA (tt and ff: under 0.01 nA);
  the rest is the up source's own leakage, mirrored from the bias branch's.
