# bandwidth_low at ss: no filter capacitor meets both bandwidth rows

- **Failed:** with the loaded fit the model bench reads a least bandwidth of 2.578 MHz
  at ss 0.665 V (k = 0, lock point at `vh`, -40 C, 286.5 MHz, g = 0.055, T_fix/T =
  0.61) against 3 MHz, while tt reads 3.674 to 5.722 MHz and ff 6.257 to 11.217 MHz
  (model bench design runs, one point a corner at its nominal supply). At ss 0.735 V
  it reads 2.656 to 4.109 MHz, and at ff 0.665 V 5.945 to 8.574 MHz. On the unloaded
  fit ss read 2.01 MHz.
- **Cause:** the loop gain follows the ring's K_T, the pump current and C_f, which
  all move the same way with the corner, so the bandwidth spreads 4.35 times from ss
  to ff, more than the 4 times that 3 to 12 MHz allows.
- **Attempt, C_f 16 % lower in the model** (the fitted parameter files with `cf`
  scaled by 0.84, the model bench's bandwidth runs only): ss 3.084 to 4.306 MHz,
  tt 4.407 to 6.908, ff 7.548 to 13.689 MHz. bandwidth_low is then met and
  bandwidth_high missed at ff, so the capacitor alone cannot meet both rows.
- **Stands:** bandwidth_low stays open at ss. A fix must narrow the spread, through
  T_fix/T (0.38 to 0.69 over the lock points) or a pump current that falls with the
  corner's speed; neither is in the model.
