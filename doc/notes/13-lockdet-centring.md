# Lock detector: trip point off centre

- **Failed:** the first cut tripped late (40 ps of fixed clock-path delay against a
  35 ps replica); a trim inverter on the data side then moved the trip by about
  12 ps instead of the 6 estimated, and trips fell to 0.79-0.85 of T/4.
- **Cause:** the sampling flop's setup differs for rising and falling data, so a
  data-side delay does not shift the trip evenly.
- **Fix:** smaller NOR pull-downs, a 4+4-fin sense inverter, the replica's dummy
  load matched to cell 2's input (24+24 fins), no trim inverter and a 1-fin AOI22
  for up XOR dn: DR-3 at tt, driven by the detector, tripped at 0.967 to 1.011 of
  T/4 at k = 0, 31, 62 (`benches/review/dr3.sp`).
- **Still open:** driven by ideal pulses with a 20 ps reset overlap, the trip falls
  to 0.81-0.84 at k = 62 (`benches/unit/lockdet.sp`); the likely cause, not yet
  simulated apart, is a glitch of the XOR when up and dn reset together. DR-3 has
  run at tt only.
