# Divider: sel not reset at ss and 4.8 GHz in the speed deck

- **Failed:** `benches/unit/div16_speed.sp` at ss (0.665 V, 125 C) with `tck` = 208 ps
  (4.8 GHz): the count and `tc` ran right (tc toggled every 16 cycles) but `sel`
  stayed high after the release, so the deck found no launch and stopped. The same
  deck counted and reset right at tt (4 GHz) and at ff (3.2 GHz) (design runs,
  schematic).
- **Cause:** in this deck `x` is a buffered copy of the source and `ck` the same edge
  after a ring cell, so `x` is low while `ck` is still high only for about one cell
  delay less one buffer delay at each fall. The lean reset is a stack of three PMOS on
  pb against the keeper, and at ss it does not flip the latch within that window. In
  the ring the window is longer (`x` stays low while `ref` is high, and `fb` falls two
  cells after the injected `x` fall). `benches/unit/div16_ring.sp` at ss, with the ring
  at 4.15 GHz (k = 0, `vc` = 0.34 V), reset `sel` 47 to 69 ps after the later of the
  injected edge and the 16th rise, 30 to 50 ps before `fb` fell, with no missed
  injection and one `tc` edge a cycle (design run, schematic).
- **Fix:** not made. The ring at ss and 4.8 GHz is not run yet; if it misses, the
  reset stack needs more drive. The speed deck's `x` needs a window like the ring's.
