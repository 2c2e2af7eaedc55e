# Divider: the lean select latch stopped the operating point and set sel late

- **Failed:** the first cut of the ripple divider (81 devices) set `sel` by pulling
  the latch node p high through five PMOS in series (fb and the four count bits),
  with weak keepers on p driven from pb and `sel` = !pb. The operating point of
  `benches/unit/div16_ring.sp` at tt failed (gmin and source stepping, then the
  transient operating point stopped on a time step too small). In
  `benches/unit/div16_speed.sp` at tt and 4 GHz, `sel` rose 79 ps after fb fell,
  against 44 ps for the 153-device divider in the same deck (design runs, schematic).
- **Cause:** the operating point converged as soon as the keeper PMOS driven from pb
  was taken out, so the solver could not start the p/pb pair with its own keeper
  loop; the mechanism inside the solver was not found. The set was slow because it
  waited for the ring's slow fb edge through a five-PMOS stack, then passed two more
  gates (p, pb) before `sel`.
- **Fix:** the set is an NMOS stack on pb (fbb, q0, and the first-stage nodes of
  stages 1 to 3, which equal !qb while their clocks are low), the reset a PMOS stack
  on pb (hold, fbb, x), one weak keeper on pb is driven from `sel`, and `selb` =
  !`sel`: 78 devices. Speed deck at tt and 4 GHz: `sel` rises 50.1 ps after fb falls
  and falls 54.3 ps after the 16th rise; the ring deck's operating point converges
  (design runs, schematic).
