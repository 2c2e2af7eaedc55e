# The line bench's ring was faster than the loop's

- **Failed:** the loop bench's search, on the whole core at tt, put the 4 GHz point
  at k = 33 (code 34 slow, 33 fast at vm), where the line bench had it near k = 48:
  the line bench overstated the ring's frequency by several per cent, enough to hide
  a missed range_high at ss 125 C (margin about 4 %).
- **Cause:** the line deck loaded the ring only with the mux; in the core, fb also
  drives the divider's clock, the detector's input and the output buffer (with its
  20 fF), and x drives the divider.
- **Fix:** the line deck carries the same loads (the divider parked by hold, the
  detector disabled, the buffer with 20 fF); at tt, 25 C this slowed k = 31 at vm
  from 4.35 to 4.18 GHz (-4 %). The fixed load was then re-balanced from 210 to 195
  fins: with the loads, codes 0/31/62 and the window edges at 0.414 and 0.785 vdd,
  ss 125 C reached 4.98 GHz and ff 125 C went down to 3.12 GHz (runs l3L_*).
