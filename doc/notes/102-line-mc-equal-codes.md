# Line bench mismatch run at ss, -40 C: two codes of equal frequency

- **Failed:** the mismatch part at ss, -40 C stopped after 50 minutes with "codes do not
  step down in frequency at either edge" (design run of commit fb7eff6, schematic). Seed 18
  read k = 30 and 31 at 2.98432 GHz at `vl`.
- **Cause:** a real non-monotonic carry, not a deck or measurement fault. Both reads of seed
  18 are over two whole periods inside their slots, and their crossing times differ by the
  same 0.67017 ns to the printed digit. At `vh` the same seed's k = 31 runs faster than
  k = 30 (4.37704 against 4.37551 GHz, a step of -0.035 %). With nominal devices the step
  is 0.41 % at `vl` and 0.39 % at `vh`. Bank A goes from 15 to 16 units at this carry, and
  the draw on its devices cancels the one unit that the carry adds. The overlap in steps
  divides by the larger of the pair's two steps, which was not positive, and the bench
  raised an error.
- **Fix:** a non-monotonic pair is a figure. Its overlap is the common part of the two
  ranges divided by the larger step's size, and the bench prints the least signed step
  (`step_least_mismatch_pct`) and the number of samples with a step of zero or less
  (`nonmonotonic_samples`). Only two codes that read the same frequency at both taps stop
  the bench, because that means the code did not change.
