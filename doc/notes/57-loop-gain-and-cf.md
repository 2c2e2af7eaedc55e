# Loop gain: 2.4 MHz at tt and 1.7 MHz at ss

- **Failed:** the first cut's loop came out at 2.4 MHz (tt) and 1.7 MHz (ss),
  below the bandwidth row's 3 MHz, with icp = i/16 and C_f = 1.5 pF.
- **Cause:** the converter's slope was 0.55/R and fell at the window top (note 50).
- **Fix:** with the regulated converter (slope 1/R) and icp = i/11.7 the extremes
  over corner, reference and lock point are ss at 300 MHz and `vl`, and ff at
  200 MHz and `vh`. C_f = 1.65 pF x cspread puts them at 3.17 and 11.4 MHz, equal
  margins of 6 % (computation in the loop guide, "Loop gain"). An ideal capacitor
  stays: a MOS capacitor of 1.65 pF would leak about 3 nA at ss and 0.3 V (28 pA per
  100 slvt fins at 100 nm), over the 1 nA budget, and its capacitance moves 2x
  over the window.
