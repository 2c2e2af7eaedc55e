# Range under mismatch: the converter's amplifier and copies carry the spread

The line bench's mismatch part missed both range rows on the converter of commit 74a2593.
k = 62 at `vl` had a sample sigma of 7.3 % at ff -40 C and 4.8 % at ff 125 C, and k = 0 at
`vh` had 2.3 % at ss 125 C (doc/guide/ring.md, Mismatch). The spread is common to every code
of a seed, so it comes from the bias and not from the banks.

## Method

A ring run takes about 0.8 minutes a seed and code, so the devices were sorted on a replica
deck first. It holds the ladder, the converter and, for each of the two cells, the starving
PMOS and NMOS (88 fins) behind their rail switches, with the drains held at vdd/2 where a cell
crosses. The figure is the harmonic mean of the four starving currents, relative to nominal
devices, because the current-scaled part of the period goes with the sum of 1/I over the
edges. Each seed runs 90 ns from zero, since the operating point fails with seed 11 at
ff -40 C. The draw is the line bench's own (same device order and seeds), with every device
outside the group under test set back to zero. `benches/unit/v2i_mc.sp` is the kept form of
this deck. It draws in its own order, so its seeds are not the line bench's; at ff 125 C,
`vl`, it reads a sample sigma of 4.61 % on the converter of commit f18ad4c and 2.01 % on that
of note 98.

Seed by seed, the deck follows the line bench. Against k = 0 at `vh`, ss 125 C (design run of
commit fb7eff6), the correlation over seeds 1 to 20 is 0.978 and the frequency moves 0.675 %
for 1 % of current, because T_fix is 57 % of that period. The ratio of the ring's sigma to
the deck's is 1.19 at ff -40 C, 0.93 at ff 125 C and 0.69 at ss 125 C, and the attempts
(notes 96 to 98) use these ratios to estimate the ring's sigma before its own run.

## Result

Sample sigma of the cells' current over seeds 1 to 20, in %, with mismatch on one group at a
time (replica deck, schematic, converter of commit f18ad4c):

| Group | Fins | ff -40 C, `vl` | ff 125 C, `vl` | ss 125 C, `vh` |
|---|---|---|---|---|
| every device | | 6.16 | 5.17 | 3.27 |
| the converter's 13 | | 6.00 | 5.05 | 3.14 |
| input pair `Nia`, `Nib` | 16 | | 2.74 | 1.90 |
| mirror load `Nla`, `Nlo` | 8 | | 3.94 | 2.42 |
| NMOS copy `Npn`, `Nnd` | 48 | | 1.82 | 1.14 |
| pass device `Nps` | 96 | | 1.12 | 0.59 |
| `Ncs` and the tail's mirror | 16, 8, 2, 8 | | 0.36 | 0.28 |
| bias diode `Npd` | 8 | | 0.22 | 0.13 |
| the cells' eight | 88, 24 | | 1.01 | 0.70 |
| the ladder's | | | 0 | 0 |

The amplifier's offset carries most of it. It moves `s` against `vc` by 11.3 mV (sigma) at
ff 125 C, and the current is (s - v0)/Rs, so at `vl`, where s - v0 is only about 0.2 V,
1 mV is 0.56 % of current. The load counts as much as the pair: both run in weak inversion at
2 to 6 uA, the load at a gm/I of 0.74 times the pair's, and the 8-fin load has 7.1 mV of vt
sigma. The NMOS copy adds two more offsets in series with the cells' NMOS, at a gm/I of 13 to
18 V^-1. The bias diode `Npd` does not matter, because the regulation loop sets `vbp` so that
the pass device carries the current, whatever the diode's vt. A cell's own starving pair
gives about 1 %, which sets a floor that the converter cannot remove.
