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
  cells after the injected `x` fall), but the ring was not run at ss.
- **Fix:** not made. The reset stack needs more drive, or the deck a window like the
  ring's; `benches/unit/div16_ring.sp` at ss is the check that decides it.
