# Loop filter: C_f as a MOS capacitor moves with vc and the process, and leaks

- **Failed:** the netlist's C_f is an ideal 1.65 pF, which ASAP7 cannot build, since the kit
  has no capacitor device. Counted for the area estimate as NMOS slvt units (16 fins, 20 nm,
  gate on `vc`, the rest on `vss`), it is not the capacitor that the loop was designed
  with. Sized for 1.65 pF at `vl`, it is 1.99 pF at `vm` and 2.17 pF at `vh` at tt. It also
  draws 0.54 nA at `vl` and 5.0 nA at `vh` from `vc`, while every other block on `vc`
  together leaks less than 0.1 nA (loop guide, pump section).
- **Figures:** `benches/unit/moscap.sp`, one unit at each window level, design runs of
  commit f98a21f at each corner (schematic, `build/power_area/moscap_*`):

| Corner | C at `vl`, `vm`, `vh` (fF a unit) | Gate current at `vl`, `vh` (pA a unit) |
|---|---|---|
| tt, 25 C | 0.741, 0.894, 0.975 | 0.24, 2.23 |
| ss, 125 C | 0.641, 0.745, 0.803 | 0.50, 4.08 |
| ff, -40 C | 0.900, 1.127, 1.240 | 0.15, 1.41 |

  The PMOS slvt unit to `vdd` reads 1.011, 0.954 and 0.858 fF at tt, so one unit of each in
  parallel stays within 6 % over the window. It pushes 9.2 to 13.2 pA a unit into `vc`,
  however, and it ties `vc` to `vdd`, while the converter refers `vc` to `vss`.
- **Cause:** the gate capacitance of a FinFET follows its inversion charge, which rises
  with the gate voltage over the window, and the unit follows the process (0.86 of tt at ss,
  1.21 at ff, at `vl`). The designed C_f follows `cspread` the other way (1.2 at ss, 0.8
  at ff). The gate current is tunnelling through the gate oxide. Copies of the deck with
  the NMOS unit in rvt and lvt (design runs, tt) leak 0.81 and 1.47 pA at `vh`, but give
  0.53 and 0.74 of the slvt unit's capacitance at `vl`, so a C_f sized the same way leaks
  3.4 and 4.4 nA at `vh` against 5.0 nA.
- **Fix:** the area estimate sizes C_f for the least capacitance over the window (`vl`, tt),
  so its 116.8 um² holds at least 1.65 pF across the window at tt. At ss the same units give
  1.43 pF at `vl`. The netlist keeps the ideal C_f, and no loop, model or bandwidth run
  has been made with the MOS capacitor. With the pump's 22 uA at `vh` (tt), 5.0 nA would
  shift the detector's static error by 0.9 ps.

Follow-up: the netlist's C_f is now `mdll_cf`, a complementary slvt MOS capacitor flat
within 1.020 to 1.054 over the window, and its gate current is doc/notes/160.
