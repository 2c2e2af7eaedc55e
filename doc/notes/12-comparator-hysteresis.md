# Comparator: hysteresis too small, offset built in, steps lost at decisions

- **Failed:** (1) cross-coupled loads gave 1.5 mV of hysteresis instead of about
  12 mV; a one-stage mirror into an inverter had -8 to -11 mV of systematic offset;
  (2) ngspice lost its step ("timestep too small") at every decision with a 1 ns
  (ff: 0.1 ns) maximum step; (3) 2-fin hysteresis sinks let the width fall to 4.4 mV
  under mismatch.
- **Cause:** (1) DIBL in the 20 nm loads; the inverter tripped far from the mirror
  diode's level, and the input device went into triode at high common mode; (2) a
  shared steering sink whose switch saw its drain-source voltage change sign (the
  stops vanish with igcmod = 0, so the models' gate current takes part); (3) the
  sinks' own mismatch.
- **Fix:** (1) a second stage matched to the mirror diode and current-steered
  hysteresis (offset 0.1-0.3 mV, width 7-8 mV at tt); (2) one sink and switch a side
  and 2 fF on the switching nodes; ramp decks keep a 20 ps maximum step; (3) 8-fin
  sinks at 180 nm: least width 5.5 mV over 20 seeds (`benches/unit/cmp_mc.sp`,
  tt, sigma of the offset 5.8-5.9 mV).
