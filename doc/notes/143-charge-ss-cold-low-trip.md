# Charge table: at ss -40 C the core loses its edges at the low trip

- **Failed:** the model bench at ss 0.665 V (design run of commit cc450b3, schematic, 2.5 ps
  step) stops in the charge deck of the low comparator trip at -40 C (0.1874 V, code 0, the
  loaded ring's period there 356.9 ps, 2.8 GHz). No cycle of the level reads a usable error:
  the `fb` rise nearest `ref` lies +0.1, +334, +3096, +310, -90 ps away in the first five
  cycles, the sixth has no second `fb` rise before the end of the run (the deck's measure
  fails), and every cycle carries +11 to +35 fC, so `up` is high for most of each cycle.
  The same level with the ring held for five reference cycles gave the same picture, and so
  did code 31 (451 ps there) in the first form of the deck. At tt and ff the low trip reads
  a clean row at code 0 and 1.
- **Cause:** not found in this run. The ring at this point runs below the range (2.8 GHz
  against 3.2 GHz at code 0), where the divider's `sel` timing and the injected edge were
  never checked. The loop can reach this point, because the tracker lets vc fall to the low
  trip before it steps the code.
- **Fix:** open. A design run of the whole core at ss -40 C with vc held at 0.1874 V, saving
  `fb`, `x`, `sel`, `up` and `dn`, will show which edge is lost; until then the model bench
  fails at ss, as it must, and ss has no fitted model.
