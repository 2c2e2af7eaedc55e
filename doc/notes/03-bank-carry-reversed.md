# The bank's major carry ran backwards

- **Failed:** the first bank, one switch and one capacitor per bit scaled 1, 2, 4, 8,
  16, made code 31 faster than code 30 at tt: f = 3.642 GHz against 3.630 GHz at vm
  (bank A 15 -> 16). A negative step at the carry breaks the binary search and the
  overlap row.
- **Cause:** every net carries its wire load (0.15 fF), and the unit capacitor is
  only about 0.17 fF of gate. Bits 0..3 on (15 units) carried four wire loads, bit 4
  (16 units) one: 15 x 0.17 + 4 x 0.15 = 3.15 fF against 16 x 0.17 + 0.15 = 2.87 fF.
- **Fix:** bit i is 2^i identical unit cells, each with its own node, so each unit
  carries its own wire load and the weights stay binary at any wire load (also at
  the datasheet's 0.30 fF). Codes 29..32 then stepped -0.56, -0.78, -0.55 % at tt.
  The price is simulation time: 124 more devices a bank.
