# DR-6: the ring stood still at the converter's floor

- **Failed:** with a 27 uA floor in the cells (the converter's first floor
  resistor, 100 kohm) the ring sat at a DC point (fb 0.33 V, x 0.32 V) with vc at
  0 V, at tt, ss and ff (`benches/review/dr6.sp`); at 40 kohm it swung 0.1 V.
- **Cause:** the ring's present cells and fixed bank load do not reach a loop
  gain above one at a few tens of uA.
- **Fix:** the floor resistor is 33 kohm: 70 uA (tt), 60 uA (ss) and 90 uA (ff)
  in each cell, still below the window's bottom (94, 77 and 122 uA at `vlc`). The
  ring then runs at 2.2 to 2.6 GHz and the pump's up current is 5.4 to 7.9 uA
  (tt, ss, ff, ring as it stood at the end of this change).
- **Still open:** fb swings only 0.24 to 0.31 V there, so the divider may not
  count; the ring's lowest running current is a property of the ring.
