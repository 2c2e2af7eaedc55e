# Jitter script: a device with flicker at one bias point stopped the estimate

- **Failed:** the jitter bench at tt with doubled wire loads (`signoff sim signoff/mdll.toml
  jitter --at cwire=0.30e-15`, code 22) stopped in `scripts/jitter.py` with "a node needs two
  or more phases", so the row had no value there; ss and ff ran.
- **Cause:** the bench lists a device's flicker coefficient at a node only at the bias points
  where it is above zero, and one device reached its node at a single point of the 16. The
  script interpolated each device over its own listed points, so it needed two, and a device
  listed at a few points was also spread over the points where it had none.
- **Fix:** the script puts every device on all of its node's bias points, with zero where the
  device is not listed. The run's own files then gave rj_ps 0.998 ps, and the figures at the
  three corners at 0.15 fF and at ss and ff at 0.30 fF did not move in the third decimal.
