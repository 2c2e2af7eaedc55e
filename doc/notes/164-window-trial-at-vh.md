# Calibration: the window trial at vh failed at ss 0.665 V and 300 MHz

- **Failed:** at ss, 0.665 V, the window trial at `vh` and k = 0 with a 300 MHz reference
  read `early` low at -40 C and at 125 C (`benches/caltrial.py`, schematic, design runs of
  commit 1b0d5ae), so calibration ended in `cal_fail` although the ring at `vh` runs at
  4.91 and 4.87 GHz, above 16 x 300 MHz. The model, with `early` made tc's sample, failed
  the same way: its cold starts at 300 MHz ended in `cal_fail` and relock case d never
  relocked (relock 5.77 us, 2 of 4 cold starts, model bench at ss 0.665 V, same commit).
- **Cause:** three departures from "16 ring periods against one reference period", found
  in the trial's waveforms (`fb`, `tc`, `sel`, `vc` and the divider's `qb0`):
  - `early` was `tc` sampled at `ref`, and `tc` toggles 162 to 177 ps after the divider's
    16th rise at ss (97 to 136 ps at ff and tt), after the ripple through all five stages.
  - `hold` falls on the fall of `ref`, and `fb` = !`ref` rises about 100 ps later. Stage 0
    was already released and counted that rise, so the divider's 16th count came at the
    ring's 15th rise after the launch, and the ring got 15 periods. The same slip gave the
    loop's first comparison after a closing no ring edge (the launch kick of doc/notes/152).
  - The trial's preset moves `vc` from `vl` to `vh`, 0.25 vdd, through the ladder and its
    pass gates with a time constant of about 14 ns into C_f at ss -40 C. Four and a half
    cycles at 300 MHz left `vc` 58 mV (-40 C) and 36 mV (125 C) short of `vh`, and the ring
    ran at 4.48 and 4.50 GHz.
  So the trial asked for 15 periods of a ring 8 % slow plus tc's lag to fit the reference
  period, which they did not, by 168 and 89 ps.
- **Fix:**
  - `early` is now `sel`·`fb` sampled at `ref`: with `sel` high (count 15 reached), `fb`
    is high only once the 16th rise has come, because the mux then waits for `ref`. The
    sampler takes the divider's buffered `fbi`, a new port of `mdll_div16`, so `fb` carries
    no new load; its first stage is a clocked NAND (two devices more). The model fit reads
    the sampler's offset from a deck that places `fb`'s rise 5 ps after to 40 ps before
    `ref`: `fb` must lead by 14 (ff) to 27 ps (ss).
  - Stage 0 of the divider is held by its own `hold0`, which falls only once `fb` is high
    after `hold` falls (three devices), so the rise that follows the release is the park's
    and the sixteen rises after the launch are counted.
  - The window trials park for 20 cycles (`WINDOW_PARK`) in place of 4 before their launch,
    so `vc` is within 1 mV of `vh` at ss -40 C and 300 MHz.
- **After:** on the netlists and logic of commit 53e4197 (design runs) the trial reads fast
  at every corner and both temperature ends. At ss 0.665 V the 16th rise comes 86.5 ps
  (-40 C) and 58.9 ps (125 C) ahead of the sampling edge, with `vc` 0.59 and 0.12 mV short of
  the simulated `vh` tap. The model's cold starts lock at all 9 corner-supply points, and relock case d takes
  0.64 to 0.78 us. The longer window trials add 32 cycles to a calibration, so the longest
  relock (case c) rises from 0.81 to 0.85 us to 0.97 to 1.01 us. The loop bench locks at tt,
  ss and ff, its launch now moves `vc` by +0.51 to +0.84 mV (the `uic` start alone), and
  spur, power and model_match hold (-37.1, -43.6 and -36.2 dBc, model_match 7.5, 6.9 and
  6.2 %). The logic bench passes, and calibration at tt now closes up to 367 MHz (344 MHz
  before). The core holds 539 devices.
