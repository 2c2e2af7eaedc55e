# Logic bench: a fallback-only ramp left the window where no code fits

- **Failed:** after the model was refitted on the regulated converter and the lowered
  window (tt 0.70 V), the logic bench's `windows` case printed `failures = 4`. In
  fallback-only mode at k = 38 the reference was ramped down from 250 MHz; `lol` rose
  only at 144.45 MHz, calibration then raised `cal_fail`, and the case's check of a
  relock within 2 us failed.
- **Cause:** the comparators' taps `vlc` and `vhc` sit 0.05 vdd outside the presets, and
  near `vlc` the converter's current is small, so one code's comparator window reaches
  from 144 to 349 MHz at tt, past the line's whole calibrated reach (170 to 356 MHz by
  the bench's own search). The logic did what it must: no code fits at 144 MHz, so
  calibration fails. The case had assumed that a relock is always possible.
- **Fix:** the case finds the range edges first and, after the `lol`, expects a relock
  when the reference still lies inside them and `cal_fail` (raised once, no lock) when
  it does not. The ramp up still ends inside the range (348.95 MHz) and relocks at k = 0.
  A loop in fallback-only mode therefore follows a falling reference well below the
  specified 200 MHz before it reports a loss of lock.
