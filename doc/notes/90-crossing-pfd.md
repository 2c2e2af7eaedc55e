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
- **At 4 GHz:** the deck runs the fb cell at a fixed `vc` from a 1 GHz buffer, so its edge
  follows the spreads, while in the loop `vc` and the code settle where the ring runs at
  4 GHz. The pfd_ring deck, a copy with fb taken from a free ring at code 40 (its own mux, two cells
  and both banks at 20, on the deck's converter), with `vc` set for a cycle near 250 ps,
  reads the skew at the ring's own edge (second table). There the cold fast cases are
  outside the limit, case d at -1.01 ps and the nominal ff corner at -0.75 ps, case a is at
  the edge (-0.42 to -0.51 ps), and case c is at +0.50 ps. The span, 1.5 ps, is wider than
  the deck's, so a trim cannot bring it inside +-0.5 ps either. The fixed-`vc` deck reads
  the nominal ff corner as passing only because its fb edge there is 43 ps, against 62 ps in
  the ring.
- **Cost:** a static skew is a timing offset at the detector. The ring's 16th edge then
  settles that far from `ref`, and each injection takes it back, so the output phase makes a
  sawtooth of that size once a reference cycle. For 1.0 ps at 4 GHz its f_ref sideband is
  about -48 dBc on its own. The loop bench's spur is set by the injected edge's
  displacement (3.8 to 8.8 ps at the nominal corners), and a skew of 1 ps is one part of it.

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

The last four rows and the 12-fin trial are design runs with `vc` or the NOR gates changed
in a copy of the deck or in the run folder only (`build/cross/pfd_vc_*`, `pfdtrial_p12_*`).

The skew with fb from the free ring (`benches/unit/pfd_ring.sp`), design runs of commit
5c449bd, schematic (`build/cross/pfd_ring_<case>_<vc>`, 1.4 minutes each):

| Case | `vc` | Ring cycle | fb edge, 20 to 80 % | Skew |
|---|---|---|---|---|
| a (ss, 0.665 V, -40 C, 1.2) | 0.62 vdd | 262.0 ps | 61.2 ps | -0.51 ps |
| a | 0.68 vdd | 240.7 ps | 56.1 ps | -0.42 ps |
| b (ff, 0.665 V, 125 C, 0.8) | 0.50 vdd | 236.6 ps | 60.4 ps | -0.30 ps |
| c (ss, 0.665 V, 125 C, 0.8) | 0.52 vdd | 252.9 ps | 56.7 ps | +0.50 ps |
| d (ff, 0.735 V, -40 C, 1.2) | 0.62 vdd | 251.4 ps | 64.8 ps | -1.01 ps |
| tt (0.70 V, 25 C, 1.0) | 0.56 vdd | 249.1 ps | 56.9 ps | -0.10 ps |
| ss (0.665 V, 125 C, 1.2) | 0.62 vdd | 256.7 ps | 62.1 ps | -0.20 ps |
| ff (0.735 V, -40 C, 0.8) | 0.50 vdd | 242.6 ps | 62.5 ps | -0.75 ps |

The ring here carries the deck's two mux copies and the detector on fb, not the divider and
output buffer of the core, so its edges are near those of the core and not equal to them.
