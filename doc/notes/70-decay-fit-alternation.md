# Loop bench: no decay fit at ff, where the error alternates cycle to cycle

- **Failed:** at ff -40 C the loop bench printed no `period_tau_ns`, so `model_err_pct`
  was not measured (CI run of commit 76b4d5c): the decay fit found that the error's
  changes did not shrink after the +10 ps period step.
- **Cause:** at ff the detector's error alternates by about +-3 ps from one reference
  cycle to the next (-4.0, -6.2, -4.4, -6.3 ps before the step), so the mean change
  over the last third of the 35 cycles (3.8 ps) is larger than over the first third
  (2.5 ps) while the distance from the settled value falls from 6.1 to 2.5 ps.
- **Fix:** `measure.decay_fit` accepts a sequence whose changes do not shrink when its
  distance from the settled value does (by 1.5x) and its changes grow by less than
  2x, and then fits the means of neighbouring cycles, which keep tau and drop the
  alternation (a known answer of tau = 8 cycles under a +-3 ps alternation reads 8.0;
  `tests/test_measure.py`). Sequences that settle without alternating are fitted as
  before: tt and ss read 42.923 and 54.566 ns again from the CI run's cycles. At ff
  the same cycles give 43.51 ns (10.85 cycles) against the model's 23.67 ns, so
  `model_err_pct` at ff is 45.6 % (model side re-run on that run's parameter file), the
  figure that the clean-clone CI run of commit 4bb7972 then printed.
