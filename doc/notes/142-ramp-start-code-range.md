# Ramp: the start lies far from its trip because no code locks nearer

- **Failed:** the model bench's temperature ramp at tt starts 64 mV above the low comparator
  trip against the 26 mV (a tenth of the window) of the ramp_tracking row, and the ramp makes
  no code step.
- **Cause:** the code choice, bounded by the line. At 250 MHz and -40 C the drift at tt moves
  vc down (the lock point at 125 C is lower), so the start must lie near the low trip, and
  the fastest code, k = 0, already locks at 0.2669 V against the trip's 0.2028 V (model of
  `model/params_tt.txt`, commit 72ee85d), and at 0.2431 V, 40.0 mV or 0.156 of the window
  above it, on the charge-table fit (model bench at tt, commit 8dfbabf). Every other code
  locks higher, about 2.6 mV a code.
  The calibration and the tracker do not move vc before the ramp: the ramp begins at the
  code and vc that the bench chose (0.2428 V at the ramp's start on the new fit). Over the
  whole ramp vc moves 13.8 mV on the old fit and 9.2 mV on the new one against a window of
  256 mV, so no start that a code can reach makes the tracker step.
- **Fix:** none in the model bench. A start a tenth of the window from the low trip needs a
  line that reaches 4 GHz nearer the low trip at -40 C (the range band of the architecture's
  budget, or a faster k = 0); the bench prints the start's distance
  (`ramp_start_from_trip_mv`), the drift over the ramp (`ramp_vc_drift_mv`) and the window
  (`ramp_window_mv`), and ramp_tracking stays pending on the code step.
