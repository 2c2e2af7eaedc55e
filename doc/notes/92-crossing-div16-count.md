# Divider speed deck counted the 16th rise one edge late

- **Failed:** `benches/unit/div16_speed.sp` printed a negative `tc` delay at every crossing
  and at the nominal corners (-74 ps at ss, -155 ps at ff), and a `sel` fall and rise some
  3.8 ns after the 16th rise, nearly a whole reference period, so the divider was not judged
  at the crossings.
- **Cause:** the deck. It counted sixteen `ck` rises after the launch's `sel` fall, but the
  launch's own `ck` rise comes before that fall (at ss, 4 GHz: `ck` rises at 28.038 ns, `sel`
  falls at 28.116 ns) and the divider counts it as the first. The deck's 16th rise was the
  divider's 17th, so `tc`, which follows the divider's 16th rise by 175 ps, came before it,
  and the next `sel` fall was a period later (design run of the deck with `ck`, `sel` and
  `tc` written out).
- **Fix:** the deck looks for a `ck` rise in the half period before the launch's `sel` fall.
  When there is one, it is the first of the sixteen and the deck counts fifteen more. At ss
  the deck then reads a `tc` delay of 175.4 ps, a `sel` fall 78.7 ps after the 16th rise and
  a `sel` rise 64.5 ps after the `ck` fall before it (design run of commit 4fc7681, schematic,
  `build/cross/div16_speed_ss`), in line with the 128.5 ps `tc` delay at tt of
  doc/notes/76.

| Case | `tc` delay | `sel` fall after the 16th rise | `sel` rise after the `ck` fall | least `tc` high level | Minutes |
|---|---|---|---|---|---|
| a (ss, 0.665 V, -40 C, 1.2) | 161.3 ps | 68.0 ps | 64.2 ps | 0.664 V | 2.2 |
| b (ff, 0.665 V, 125 C, 0.8) | 121.2 ps | 51.6 ps | 47.7 ps | 0.663 V | 2.1 |
| c (ss, 0.665 V, 125 C, 0.8) | 172.8 ps | 71.6 ps | 62.7 ps | 0.662 V | 2.1 |
| d (ff, 0.735 V, -40 C, 1.2) | 97.6 ps | 44.2 ps | 45.7 ps | 0.734 V | 2.3 |
| ss (0.665 V, 125 C, 1.2) | 175.4 ps | 78.7 ps | 64.5 ps | 0.662 V | 2.2 |
| ff (0.735 V, -40 C, 0.8) | 95.2 ps | 41.9 ps | 42.5 ps | 0.734 V | 2.3 |

Every case counts two `tc` edges and two `sel` rises after the release, and `sel` falls
42 to 79 ps after the 16th rise, inside the 125 ps before `ck` falls again at 4 GHz.
