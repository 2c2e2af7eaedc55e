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
- **Then:** the deck runs with a 4 ps step in place of 2 ps. At tt it reads launch delays
  of 8.67 and 8.66 ps against 8.50 and 8.48 ps, with the same `early` flags, in 4.3 minutes
  of one core on a loaded machine (design run), within the review decks' 6 minutes.
