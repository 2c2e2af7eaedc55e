# Charge table: at 125 C the first cycle of the low trip carries a missed edge

- **Failed:** the model bench at ff 0.735 V (design run of commit cc450b3, schematic, 2.5 ps
  step) stops at 125 C in the charge deck of the low comparator trip (0.2131 V, code 5,
  243.4 ps): the row reads -77.9, -16.3, +3.1, +17.4 and +32.0 ps with -0.17 to +0.29 fC
  at the last four and +26.5 fC at the first, so the fit rejects it because the charge does
  not rise with the error. The -40 C end passed. At tt (same commit) the low trip at 125 C
  (0.2021 V, code 0, 276.5 ps) failed the same way: +22.3 fC at -83.3 ps, then -0.03 to
  +0.35 fC at -0.9 to +48.8 ps.
- **Cause:** the early cycle after the launch already carried +52.8 fC with its ring edge
  122 ps before `ref`, and the first table cycle +26.5 fC: a detector edge lost at the launch
  leaves `up` high for two cycles, as after a level change (design note 140).
- **Fix:** a level whose row fails that check runs once more with a second early cycle after
  the launch, both left out of the table (about 10 % more simulated time for that level).
  The levels that passed keep one early cycle.
