# Model fault: a pump mirror slip stopped the fit instead of moving a row

- **Failed:** the first planted slip for the model's rows, the converter's leg into
  the pump's bias at one fin in place of four (a quarter of icp), made the fit's
  detector and pump deck stop at vc = vh (tt, -40 C: "timestep too small" in the
  transient's operating point), so the bench exited with a failed simulation. A
  crash is no catch.
- **Cause:** the deck lost its operating point at the window's top, as it later did
  on the clean tree at ss (the note on the pump deck's operating point); the quarter
  current made it show at tt.
- **Fix:** the planted slip is the loop filter capacitor written ten times
  its value in the core (16.5p for 1.65p). The fit reads C_f from the core netlist,
  so the slip reaches the model through the bench's own fit and stops no
  simulation. By hand on a copy of the tree at tt 0.70 V: relock_us 8.745 us with the
  slip against 0.845 us clean (the 250 to 200 and 300 MHz steps never relock), and
  none of the four cold starts locks.
- **Still open:** the configuration carries no entry for this patch yet, because no
  model row passes on the clean tree at every corner-supply point: at ff 0.70 V the
  250 to 200 MHz relock at 125 C ends in `cal_fail` (the line reaches 205 MHz at the
  least there), and at ss 0.665 V the fit stops at the lock detector, whose
  `lock_err` does not rise at 125 C for errors up to 0.64 of the period.
