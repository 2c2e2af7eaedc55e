# Model fit: the ring hardly followed vc after the converter was regulated

- **Failed:** with the regulated converter (amplifier holding its source, 150 fF
  dominant pole) the model fit at tt 0.665 V read ring periods of 439 to 415 ps at
  k = 0 from vl to vh at -40 C while the converter's DC current rose 2.2 times;
  T_fix came out at 389 to 428 ps and the line fit's worst residual at 3.1 % (cold)
  and 15.3 % (hot).
- **Cause:** the ring deck stepped vc into the converter every 2.6 ns; the
  regulation loop, slewing its 150 fF from a few uA of tail current, takes several
  ns to settle, so the ring ran on a bias that lagged the level.
- **Fix:** the ring and lock-detector decks hold vbp and vbn at the converter's DC
  outputs for each level, taken from the converter's sweep in the same run, and the
  model takes i(vc) from that sweep. With this the same point reads 296 to 176 ps at
  k = 0 (-40 C). The converter's own settling is left to the transistor loop.
