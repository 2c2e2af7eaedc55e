# Model fit: the lock detector's deck never tripped on the filtered replica

- **Failed:** in the clean-clone CI run of commit f35be9f the model bench stopped at every
  point with "lock_err does not change inside 0.13..0.64 T": the fit's lock-detector deck
  starts with `uic`, so the replica's filter capacitors (to vdd and to ground, doc/notes/71)
  began with vdd at zero; `vbpr` then started near vdd and relaxed with the filter's 15 ns
  constant, longer than the 16.6 ns deck, and the replica's PMOS never conducted.
- **Fix:** the deck's `.ic` gives vdd its level, the filtered bias its held value and the
  start latch its idle state. Design runs of the deck alone (bias at `vm`, T = 250 ps):
  tau/(T/4) 0.82 (tt -40 C), 0.94 (tt 125 C), 1.18 (ss 125 C), 0.70 (ff -40 C).

# Model fit: no down current at 0 V at ff with the lean detector

- **Failed:** the model bench at ff 0.735 V (design run on the merged netlists) stopped at
  its cold fit with "pump at vc=0.00000: up 7.07 uA, down -0.21 uA": at 0 V the down
  source has no headroom, and with the lean detector of doc/notes/77 its charge slope reads
  a little below zero.
- **Fix:** at the 0 V level only, a down slope of zero or below takes the down current and
  reset width of the next level up; anywhere else it still stops the fit
  (`tests/test_modelfit.py`). The loop never needs the down source below the window.
