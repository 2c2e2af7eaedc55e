# Lock detector: late at k = 0 after the ring's re-centring, blind at ss

- **Failed:** (1) with junction areas and the ring's new cells (slvt switches) the
  trip at k = 0 moved to 1.17 of T_out/4 (`benches/review/dr3.sp`, tt, ring as it then
  stood); (2) at ss, 125 C no error up to 0.4 T_out raised `lock_err` at any code;
  (3) with the new converter the deck's first comparisons ran before the converter
  had settled, and the clearing pair left `lock_err` high.
- **Cause:** (1) the fixed gates of the start and clock path stand for half a mux
  delay, and the mux is now slvt and faster; (2) the 1-fin rvt XOR and flop were so
  slow at ss that `x` reached the flop after its clock; with dn first the deck's
  test edge also came while the detector was still recovering from the clearing
  pair; (3) the deck started from `uic`, which skips the converter's operating point.
- **Fix:** (1) dummy load on the replica's output down from 20 to 4 fins, NOR
  pull-downs 4 fins, sense inverter 12 + 1 fins (threshold above vdd/2); (2) XOR and
  flop in lvt, and the deck's test comparison moved from 0.5 to 0.9 ns; (3) the
  decks (`benches/review/dr3.sp`, `benches/unit/lockdet.sp`) hold the ring's and the
  detector's nodes only for the operating point. Over k = 0, 31 and 62 the trip
  now reads 0.91 to 1.00 of T_out/4 at tt and 0.93 to 1.10 at ss, on both sides. A faster
  start path (slvt NOR and latch) and a stronger latch drive both lost the trip
  altogether; they were dropped.
- **Still open:** at ff, -40 C `benches/review/dr3.sp` finds no operating point, with or
  without the converter's nodes held, so the trip there is not measured.
