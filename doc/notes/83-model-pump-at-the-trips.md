# The model's pump was extrapolated to the low trip

- **Failed:** the model's pump was fitted at 0 V, `vl`, `vm` and `vh` and interpolated
  linearly between them. Its down reset time runs from -318 ps at 0 V to +48 ps at
  `vl`, so at the low comparator trip (42 mV below `vl`) the model settled with the
  ring about 72 ps early, beyond the lock detector's threshold. The logic bench's new
  `trips` case on the earlier tt parameters drifted `vc` from `vm` to the low trip and
  read an error of 74.5 ps, 1.96 times half the threshold (no `lol` only because the
  case ends at 166 MHz, where T_out/4 is 94 ps).
- **Cause:** at 0 V the pump's down current is about 1 uA and the up side leaks a whole
  cycle, so the table's point there says nothing about the pump at the trips. The
  transistor pump has no such error near the window.
- **Fix:** `scripts/modelfit.py` fits the pump at eight levels: 0 V, 0.05 vdd below
  `vlc`, `vlc`, `vl`, `vm`, `vh`, `vhc` and 0.05 vdd above `vhc`. The model bench prints
  the transistor pump's static error at both comparator taps beside half the lock
  detector's threshold at 4.8 GHz (tau_ratio T_out/8). To keep the fit inside the
  bench's time, each pump deck caps its step at 3 ps (17 s a level against 60 s).
  The slopes then differ from those of 1 ps steps by up to 3 % (tt 125 C, `vm`: down
  20.83 against 21.45 uA), which moves `pump_mismatch_pct` from 2.7 to 5.8 % there and
  the static error by under 0.5 ps.
- **Result** (model bench design runs, one point a corner): the static error at `vlc`
  and `vhc` is -4.1 and 0.3 ps at tt -40 C, -6.6 and 2.8 ps at tt 125 C (limits 18.2
  and 21.4 ps), -4.3 and 1.2 ps at ss -40 C, -8.4 and 5.0 ps at ss 125 C (limit
  21.4 ps), -2.9 and 0.3 ps at ff -40 C, -5.7 and 2.4 ps at ff 125 C (limits 18.2 and
  21.4 ps); `static_err_over_limit` is 0.31 at tt, 0.39 at ss and 0.27 at ff. The taps
  and the lock threshold therefore stay where they are, and the comparators keep the
  gap of 0.05 vdd to the presets that R3-1 set.
- **Logic bench** (`trips` case on the three parameter files of those runs): from `vm`
  to each trip and three single-LSB steps on, no `lol`, the largest settled error
  0.16 to 0.29 of half the threshold. The case first failed at ss, because 250 MHz
  locks there at k = 0, where a drift upward must raise `lol` (the window left at an
  end code); the case now starts 10 MHz further in (240 MHz, k = 6) until the code
  has room for its three steps.
