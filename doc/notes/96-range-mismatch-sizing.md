# Range under mismatch, attempt 1: larger converter devices at the same ratios

- **Failed:** with the amplifier, the pass device and the NMOS copy made larger and every
  current ratio kept, the cells' current spread fell by about 45 %, but f_min at ff stayed
  above 3.2 GHz by the mismatch rule (3.48 GHz estimated at both temperatures), because the
  larger devices also made the line faster at `vl`.
- **Change** (against the converter of commit f18ad4c):

| Device | Was | Attempt 1 |
|---|---|---|
| `Nia`, `Nib` (slvt) | 16 fins | 96 fins |
| `Nla`, `Nlo` | 8 fins, 40 nm | 32 fins, 80 nm |
| `Ncs` | 16 fins | 4 fins, so `o1` sits high enough for `Nib` to stay in saturation above the wider pair's tail |
| `Nps` | 96 fins, 80 nm | 192 fins, 80 nm, with `Rs` and `Rup` halved (526.5 and 3750 ohm) so the cells' current stays 11/6 of the old i |
| `Npn`, `Nnd` | 48 fins | 192 fins |

- **Figures** (schematic, design runs). Sigma of the cells' current on the replica deck of
  note 95, seeds 1 to 20, and the nominal end points from the fast end-point deck of note 87
  (`benches/line_ring.sp` with `ncodes=1`):

| | ff -40 C, `vl` | ff 125 C, `vl` | ss 125 C, `vh` |
|---|---|---|---|
| current sigma, before | 6.16 % | 5.17 % | 3.27 % |
| current sigma, attempt 1 | 3.50 % | 2.87 % | 1.73 % |
| ring sigma, estimated (note 95 ratios) | 4.2 % | 2.7 % | 1.2 % |
| nominal end point, before | 2.972 GHz | 3.132 GHz | 4.928 GHz |
| nominal end point, attempt 1 | 3.090 GHz | 3.224 GHz | 5.018 GHz |
| mismatch figure, estimated | 3.48 GHz | 3.48 GHz | 4.84 GHz |

- **Cause:** the load still ran in weak inversion (gm/I 0.8 times the pair's), so its 5 mV of
  differential vt sigma still gave 5.1 mV of offset, the largest share. The nominal line also
  moved up, by 4.0 % at ff -40 C, 2.9 % at ff 125 C and 1.8 % at ss 125 C. The larger `Nnd`
  and `Npn` hold `vbn` and `vbp` steadier against the ring's kicks, and the ring runs faster
  without the kicks, most at `vl` (note 87 saw the same with decoupling capacitors).
- **Fix:** attempt 2 (note 97) raises the amplifier's tail current so that the load leaves
  weak inversion, and widens the window's current ratio to pay for the shift.
- **Checked:** the step of `vc` from `vl` to `vh` (a copy of `benches/unit/v2i_step.sp` that
  also reads the overshoot) settles at ff in 1.60 and 1.50 ns with 2.2 % overshoot, against
  0.82 and 0.87 ns and 2.6 % before.
