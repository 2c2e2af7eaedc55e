# Converter: slope half of 1/R, collapsing at the window top

- **Failed:** the source-degenerated slvt input device added its 1/gm (about
  650 ohm) to R = 800 ohm, so di/dvc was 0.55/R at mid-window; its drain had
  0.088 V at 0.55 V (tt) and 0.084 V at ss 125 C, and di/dvc fell to 0.28 mS (tt)
  and 0.16 mS (ss) at the window top. The loop came out at 2.4 MHz (tt) and 1.7 MHz
  (ss), below the 3 MHz row.
- **Cause:** an unregulated input device whose drain hangs below the bias diode:
  at the window top there is no room left for it.
- **Fix:** the input device is now a PMOS pass device that sources the current
  into the resistors (`Rs` to ground, `Rup` to vdd), and an amplifier holds the
  resistors' top at vc. Its drain room is vdd - vc, at least 0.218 V (ss, at
  `vhc`). The converter's own current follows 1/R within 0.98 to 1.09 over
  `vlc`..`vhc` at tt, ss and ff (`benches/unit/v2i.sp`).
- **Still open:** the copies in the cells see their own drain voltage. With a
  48-fin starving PMOS held at vdd/2 the copy's slope spreads by 1.29 (tt), 1.62
  (ss) and 1.17 (ff) over `vl`..`vh`. At ss 125 C and the window top the starving
  devices run at about 5 uA a fin, near the edge of saturation, and any reference
  device in series with the resistor has 0.22 V at most; a pass device at twice
  the minimum length halved the spread of the first cut (1.74 at tt).
