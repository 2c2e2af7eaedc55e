# Loop filter: the complementary MOS capacitor pushes 8 to 27 nA onto vc

- **Failed:** `mdll_cf` (six NMOS slvt devices of 1888 fins to `vss`, six PMOS slvt devices
  of 2832 fins to `vdd`, gates on `vc`) holds C_f flat over the window, but its gate
  current flows from `vdd` into `vc` at 2.9 to 26.9 nA, against the 1 nA that every
  block on `vc` together may leak. `benches/unit/vc_leak.sp` with the capacitor reads a
  net 13.80 nA into `vc` at tt, `vm` (the other blocks together under 0.05 nA), 24.36 nA
  at ss 125 C and 26.91 nA at ff 125 C.
- **Figures:** `benches/unit/cf.sp`, design runs of commit f4ec9be (`make unit DECK=cf
  CORNER=X TEMP=Y`, schematic, about a second each). The gate current is positive out of
  `vc`.

| Corner | C at `vl`, `vm`, `vh` (pF) | Largest over least, `vl`..`vh` | Gate current at `vl`, `vm`, `vh` (nA) |
|---|---|---|---|
| tt, 25 C | 1.599, 1.647, 1.601 | 1.030 | -13.89, -13.81, -8.17 |
| ss, 125 C | 1.355, 1.392, 1.378 | 1.028 | -23.84, -24.36, -17.49 |
| ss, -40 C | 1.348, 1.417, 1.357 | 1.052 | -7.99, -7.17, -2.87 |
| ff, -40 C | 1.983, 2.051, 1.946 | 1.054 | -8.25, -8.15, -4.06 |
| ff, 125 C | 1.927, 1.965, 1.928 | 1.020 | -25.12, -26.93, -20.60 |

- **Cause:** gate tunnelling of the PMOS half. A 16-fin slvt PMOS unit to `vdd` draws 11 to
  14 pA a femtofarad over the window at tt and 27 to 30 pA/fF at ss 125 C, and the NMOS
  unit 0.3 to 2.3 pA/fF at tt (copies of `benches/unit/moscap.sp`, design runs). Both
  scale with the gate area, so a longer gate does not help: at 20, 40, 80 and 160 nm the
  slvt PMOS unit reads 13.1, 12.5, 12.1 and 11.9 pA/fF at `vl`, tt. An rvt PMOS unit
  reads 6.6 pA/fF at `vl` and 3.1 at `vh`, at 0.65 to 0.92 of the slvt unit's
  capacitance. The NMOS and PMOS currents flow in opposite directions, but both make the
  net current rise with `vc`, so no ratio cancels it over the window: with the slvt
  units' figures at tt, a ratio that keeps the net within 1 nA at both ends holds at
  most about 0.83 pF.
- **Ratio:** 1.5 PMOS fins a NMOS fin keeps the flatness at 1.020 to 1.054. At 1 PMOS fin a
  NMOS fin the worst corner is 1.087 and the current 2.5 to 24.3 nA for 1.65 pF.
- **Stands:** the leakage row of the pump (1 nA on `vc`) is not met with this C_f. At the
  pump's 22 uA a constant 14 nA shifts the detector's balance by about 2.5 ps (scaled
  from doc/notes/130). No loop run has been made at ss or ff with this block.
