# DR-1 deck: no operating point on the merged netlists

- **Failed:** the DR-1 deck in its short form (operating point, `hold` released at
  4.5 ns, 10.6 ns of transient) passed at tt on the lean divider alone (5.0 minutes),
  but on the netlists with the lock detector of doc/notes/71 and the cells of
  doc/notes/87 ngspice found no operating point at tt ("Transient op failed, timestep
  too small", trouble at the reference buffer's middle node, singular-matrix warnings
  on the bank capacitors' internal nodes) in the clean-clone CI run of commit 1988a25,
  so the review deck failed that run.
- **Attempts** (design runs at tt, 1 to 2 minutes each, all failed the same way):
  `itl1=500`; `itl1=500 itl6=500 gminsteps=200`; `rshunt=1e8 itl1=500`;
  `gmin=1e-10 itl1=500`.
- **Fix:** the deck is back on its earlier form, which starts from zero with `uic`,
  releases `hold` at 28.5 ns once the converters have started, and reads `early` at
  34.4 ns. That form passed at tt on the cells of doc/notes/87 (design run) and costs
  10 to 16 minutes of one core on a loaded machine, over the 6 minutes that the
  review decks are allowed; the time is listed with the CI budget.

# Model fit: the lock detector's deck never tripped on the filtered replica

- **Failed:** in the clean-clone CI run of commit f35be9f the model bench stopped at every
  point with "lock_err does not change inside 0.13..0.64 T": the fit's lock-detector deck
  starts with `uic`, so the replica's filter capacitors (to vdd and to ground, doc/notes/71)
  began with vdd at zero; `vbpr` then started near vdd and relaxed with the filter's 15 ns
  constant, longer than the 16.6 ns deck, and the replica's PMOS never conducted.
- **Fix:** the deck's `.ic` gives vdd its level, the filtered bias its held value and the
  start latch its idle state. Design runs of the deck alone (bias at `vm`, T = 250 ps):
  tau/(T/4) 0.82 (tt -40 C), 0.94 (tt 125 C), 1.18 (ss 125 C), 0.70 (ff -40 C).
