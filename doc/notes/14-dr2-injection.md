# DR-2: the injected cycle is not the ring's own, and the late side stalls

- **Failed:** `benches/review/dr2.sp` at tt: no reference edge was missed, but the cycle
  launched by the injected edge differs from the ring's others by 3 to 12 ps with
  the reference 0.4 T_out late (the ring waits), and with it 0.4 T_out early the
  ring stalls for a whole reference period (deviation 3.1 to 4.8 ns).
- **Cause:** (1) in the AOI22 mux the ref PMOS adds pull-up while ref is low, so free
  cycles are about 4 ps (tt) to 8 ps (ss) shorter with ref low than high: a pattern
  every reference period; (2) after the ring has waited, its next cycle is longer
  (+4.7, +6.7, +12.2 ps at 3.2 GHz for longer waits): the cells' internal nodes
  remember the wait; (3) on the early side x's pulse is cut to about 0.1 T_out and the
  cells swallow it, so the 16th fb rise never comes; the divider then recovers on the
  next reference edge. The real capture range on that side is 0.2-0.3 T_out at tt,
  not T_out/2 less one gate.
- **Fix:** none in the first cut. (1) wants a mux whose fb path does not depend on
  ref (e.g. clocked inverters, or a strong sel PMOS); (3) wants a narrower pulse
  that the cells still pass, or acquisition that avoids the early side (second
  review, case 1). The divider is not the cause: sel falls a constant 33-34 ps after
  every injected x fall, well before fb falls.
