# Range under mismatch, attempt 4: the cells' NMOS trimmed for the duty (range_low misses)

- **Failed:** the duty comes back, but f_min at ff 125 C reads 3.221 GHz by the mismatch rule
  against 3.2. The netlist keeps the converter of commit f18ad4c.
- **Change:** attempt 3 (note 98) with `Nnd` at 330 fins in place of 384, so the cells' NMOS
  carries 16 % more current (88:330 of `Npn`'s 2i), which brings the duty at tt back to
  about 50 % (note 98, Duty). The NMOS makes the ring faster, so the resistors move again to
  lower the current at `vl` with the same current at `vh`: `Rs` 253.8 and `Rup` 1054.5 ohm,
  v0 = 0.194 vdd, current ratio vh/vl about 2.6, and the converter's slope 4.89 mS (4.7 %
  above attempt 3, 13 % above the converter of commit f18ad4c for a cell).
- **Figures:** as in note 98 (the ring at its end code through the line bench's mismatch
  runs, seeds 1 to 20, schematic, design runs on this netlist, one process each):

| | ff -40 C, k = 62, `vl` | ff 125 C, k = 62, `vl` |
|---|---|---|
| nominal | 2.883 GHz | 3.030 GHz |
| mean of the seeds | 2.898 GHz | 3.041 GHz |
| sample sigma | 2.69 % | 1.97 % |
| worst seed | 3.125 GHz | 3.199 GHz |
| mismatch figure | 3.132 GHz | 3.221 GHz |
| attempt 3 | 3.092 GHz | 3.167 GHz |
| minutes | 22.5 | 22.3 |

  ss 125 C was not run; the stronger NMOS and the same current at `vh` make the ring faster
  there, so f_max should not fall below attempt 3's 4.883 GHz.
- **Duty** (duty bench, 20 seeds, one process a corner): ss nominal 50.45 %, 47.86 to
  53.10 % (`build/duty_ss_a7`, 4.9 minutes); ff nominal 50.01 %, 46.16 to 53.81 %
  (`build/duty_ff_a7`, 5.3 minutes). Both duty rows are met there; tt was run with 2 seeds
  only, on attempt 3's resistors (50.19 % nominal, note 98). The 4 GHz code at ff is now 62,
  the last code (55 on commit f18ad4c, 57 on attempt 3), so at ff the line has no code left
  above the lock point, and the code at ss is 16 (9 before).
- **Loop at tt** (`signoff sim signoff/mdll.toml loop --corner tt`, `build/loop_tt_a7`,
  30.7 minutes): locked 1 at code 42, spur -33.73 dBc, power 2.63 mW, model_match 31.75 %.
- **Cause:** the trim made the ring 1.6 % faster at k = 62, `vl`, ff 125 C (nominal 3.030
  against 2.982 GHz), and the wider ratio took back only part of it, because at `vl` the lower
  current also raises the amplifier's share of the spread (the sigma went from 1.93 to 1.97 %).
- **Fix, not run:** the ratio one step wider again (about 2 % less current at `vl`), which
  raises the slope and K_T once more.
