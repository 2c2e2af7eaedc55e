# The mux's fb path depended on the level of ref

- **Failed:** in the first-cut AOI22 mux the ref PMOS sat beside the sel PMOS, so
  with ref low it added pull-up on `x`: free cycles of 252.6 ps with ref high and
  247.8 ps with ref low at tt, code 40 (the review of the first cut, FC-1).
- **Cause:** the ref devices were connected to `x` whatever the select.
- **Fix:** two clocked inverters with their enable devices next to `x`, so a
  disabled branch reaches `x` only through an off device. At tt, code 40, `vm`
  (`benches/unit/injmux.sp`, run `decks/injmux_tt`): ref->x and fb->x falling
  delays 10.40 and 10.39 ps, free cycles 246.48 ps with ref high against
  245.57 ps with ref low (the mean of the runs before and after).
- **Open:** the 0.9 ps that is left is inside the mux's 1.0 ps share of the spur
  budget but not well under it. The off slvt enable devices are the likely path
  (their leakage and their drain-source capacitance to a node that ref holds at
  a rail or leaves floating); rvt enable devices would show it.
