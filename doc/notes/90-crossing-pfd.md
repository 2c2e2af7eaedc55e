# Detector path skew outside +-0.5 ps at the cold crossings

- **Failed:** the pfd_paths unit deck reads a path skew (gated ref edge after `x` less
  gated fb edge after `x`) of -0.59 ps at ss, 0.665 V, -40 C (spreads 1.2) and -0.92 ps at
  ff, 0.735 V, -40 C (spreads 1.2), outside the deck's +-0.5 ps.
- **Cause:** the fb path is later the slower the ring's fb edge is, by about 0.045 ps for
  every picosecond of edge, and the cold crossings with spreads 1.2 give the slowest edges.
  The deck holds `vc` at 0.475 vdd, so spreads of 1.2 (the converter's resistors 20 % up)
  leave the fb cell about a third less current than spreads of 0.8. Cases d and ff differ
  only in their spreads, and their fb edges of 63.0 and 43.3 ps give skews of -0.92 and
  -0.04 ps. Cases ss and c likewise give -0.27 and +0.33 ps from edges of 64.0 and 48.0 ps.
  With `vc` raised to make the edge faster the cold cases come inside the limit (table).
  About half of the change comes from the fb replica, which falls later after `x` the slower
  its input, and half from its NOR gate, which is slower on the replica's slower fall. Heat
  moves the skew the other way: b and c, at 125 C with edges of 46 and 48 ps, read +0.17 and
  +0.33 ps against -0.04 ps for ff at -40 C with 43 ps.
- **Tried:** NOR gates with 12-fin PMOS in place of 8 (threshold nearer vdd) moved the skew
  by less than 0.1 ps in every case (a -0.63, b +0.26, c +0.36, d -0.88 ps). A smaller or
  larger fb replica load moves every case alike, and the cases span 1.25 ps against a window
  of 1.0 ps, so no trim of the replicas brings all of them inside. The detector is not
  changed.
- **Open:** the deck runs the fb cell at a fixed `vc` from a 1 GHz buffer, so its edge
  follows the spreads. In the loop, `vc` and the code settle where the ring runs at 4 GHz,
  and the fb edge there was not measured at these crossings. If it is 50 ps or faster at
  -40 C, the skew there is inside the limit (the rows with `vc` raised). A deck that sets `vc`
  to the ring's 4 GHz point at each case would settle it.

Design runs of commit d1b1e70, schematic, `build/cross/pfd_paths_<case>`, 0.6 minutes each:

| Case | fb edge, 20 to 80 % | Replica after `x`, ref / fb | Gate after `x`, ref / fb | Skew |
|---|---|---|---|---|
| a (ss, 0.665 V, -40 C, 1.2) | 59.8 ps | 3.60 / 3.43 ps | 12.98 / 13.57 ps | -0.59 ps |
| b (ff, 0.665 V, 125 C, 0.8) | 46.1 ps | 3.82 / 3.45 ps | 10.15 / 9.98 ps | +0.17 ps |
| c (ss, 0.665 V, 125 C, 0.8) | 48.0 ps | 4.39 / 3.82 ps | 13.37 / 13.05 ps | +0.33 ps |
| d (ff, 0.735 V, -40 C, 1.2) | 63.0 ps | 3.06 / 3.13 ps | 8.85 / 9.77 ps | -0.92 ps |
| tt (0.70 V, 25 C, 1.0) | 52.8 ps | 3.53 / 3.31 ps | 10.83 / 11.15 ps | -0.32 ps |
| ss (0.665 V, 125 C, 1.2) | 64.0 ps | 4.39 / 4.18 ps | 13.37 / 13.64 ps | -0.27 ps |
| ff (0.735 V, -40 C, 0.8) | 43.3 ps | 3.06 / 2.75 ps | 8.85 / 8.88 ps | -0.04 ps |
| a, `vc` at 0.55 vdd | 49.7 ps | | | -0.09 ps |
| a, `vc` at 0.60 vdd | 44.6 ps | | | +0.16 ps |
| d, `vc` at 0.55 vdd | 52.1 ps | | | -0.44 ps |
| d, `vc` at 0.60 vdd | 46.4 ps | | | -0.18 ps |

The last four rows and the 12-fin trial are design runs of the deck with `vc` or the NOR
gates changed in the run folder only.
