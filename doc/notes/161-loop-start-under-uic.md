# Loop bench: under uic the MOS capacitor starts vc 0.25 V high

- **Failed:** the first loop bench run at tt with `mdll_cf` (commit 0034ea3, `python3
  benches/loop.py --corner tt --out build/loop_tt`, 22.9 minutes) did not lock: `locked`
  = 0, `lol` high in 81 of the 85 cycles after acquisition, static error -43.8 ps, and
  every step figure unmeasured. The preset asked for `vc` = 0.3383 V, but the lock run's
  `vc` stood at 0.5863 V from its first cycle and took about 170 ns to come down to the
  window.
- **Cause:** the lock run skips the operating point (uic) and sets only `vc` by `.ic`.
  The PMOS half of C_f, gate on `vc` and channel on `vdd`, starts as if `vdd` were at
  0 V, so the supply's step at time zero lifts `vc` through it. A deck of `mdll_cf`
  alone with `.ic v(vc)=0.3383` reads 0.5868 V after 20 ps, and `.ic v(vdd)` does not
  change it.
- **Fix:** the loop, power and DR-1 decks hold `vc` at its start value through a switch
  (1 ohm, off at 1 ns, 1e15 ohm off) from an ideal source, so the capacitor's charge
  is set with the supply up. The same small deck then reads 0.3383 V at 3 ns. The ring
  is parked by `hold` until long after the switch opens.
- **Checked:** the loop bench at tt on commit 347bff3 (same command, 29.0 minutes, lock run
  26.8) locks: `locked` = 1, `lol` high in none of the 85 cycles after acquisition,
  `spur_dbc` -36.95, `err_static_ps` 0.18, `err_x_ps` 2.12, `out_step_ps` 3.78,
  `period_tau_cycles` 15.67, `code_step_lock_kept` 1. `settled` is 0 (0.52 ps against
  0.25 in the judged window). `model_err_pct` is not measured, because the model's fit
  still reads C_f from a `Cf` line of `mdll_core`, which the netlist no longer has, so the
  bench exits with its model side failed. DR-1 at tt (`benches/review/dr1.sp`, 3.0
  minutes) launches both cores 8.62 and 8.61 ps after `ref` with `early` right.
