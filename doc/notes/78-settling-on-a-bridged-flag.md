# Loop bench: the settling check failed at tt on a bridged status flag

- **Failed:** the tt design run of the loop bench on this branch's blocks (schematic,
  147 cycles) stopped with "the error never settles": over the
  judged cycles 70 to 85 the last two cycles' mean lay 0.32 ps from the window's mean of
  -4.19 ps, against 0.25 ps. From cycle 49 to 77 the error had moved from -4.00 to -4.10 ps,
  never more than 0.01 ps a cycle. At cycle 78 the logic raised `locked` and the error
  read -4.34, -4.33, -3.37, -4.54 ps, up to 1.2 ps from one cycle to the next.
- **Cause:** `locked`, `lol` and `armed` reached the analog side through a `dac_bridge`
  as probes. Nothing in the core follows them, but the bridge's edge puts breakpoints into
  the transient, and the time steps that follow change the trapezoidal error of the ring's
  period (about 0.35 ps a period at the 5 ps step), so the ring's 16 periods moved by a few
  tenths of a picosecond. The judged window began before the flag rose, so the shift fell
  inside it.
- **Fix:** the wrapper writes the three flags to `loop_flags.txt` at every falling edge of
  `ref`, and the bench reads them from there; no flag is bridged. A short run of the same
  deck checked the log against the run's cycles. The full tt run has not been repeated on
  it. Read from the failed run's waveforms with the window moved to cycles 62 to 77, before
  the flag rose, the error settles at cycle 49.
