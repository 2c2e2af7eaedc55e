# T_fix/T at ss's highest lock point is 0.57, against 0.35

- **Failed:** at ss 0.665 V the highest lock point is 4.8 GHz from 300 MHz (T = 208.33
  ps), and the lowest code that locks there inside `vl`..`vh` at both temperature ends
  is k = 0: the ring at k = 0 runs 203.0 ps at `vh` at 125 C and 201.9 ps at -40 C, and
  293.6 and 437.7 ps at `vl`. There T_fix/T is 119.10 / 208.33 = 0.572 at 125 C and
  95.84 / 208.33 = 0.460 at -40 C, against the limit of 0.35. At k = 62 T_fix is 129.74
  and 96.56 ps. (`benches/unit/tfix.sp` at ss 125 C and -40 C, design runs of commit
  f4ec9be, schematic, 1.8 minutes each.)
- **Cause:** the mux, the cells' input inverters and their switches are delay that the
  converter's current does not scale, and at ss 125 C they are more than half the period
  at 4.8 GHz.
- **Attempt, faster mux and input stage** (`benches/unit/tfix_fast.sp`, a copy of the
  mux with its stacks at 16 fins in place of 12 and of the cell with its input inverter
  slvt at 12 + 12 fins in place of lvt at 8 + 8, beside the product ring in the same
  deck; design runs on the netlists of commit 347bff3, 4.5 to 4.7 minutes each). The
  ring's netlist is unchanged.

| Figure | ss 125 C, product | ss 125 C, copy | ss -40 C, product | ss -40 C, copy |
|---|---|---|---|---|
| T_fix at k = 0 (ps) | 120.44 | 102.86 | 94.95 | 81.59 |
| T_fix/T at 4.8 GHz, k = 0 | 0.578 | 0.494 | 0.456 | 0.392 |
| T_fix at k = 62 (ps) | 130.22 | 108.50 | 96.69 | 81.47 |
| f at k = 0, `vh` (GHz) | 4.921 | 5.308 | 4.969 | 5.333 |
| f at k = 62, `vl` (GHz) | 2.290 | 2.425 | 1.414 | 1.476 |
| duty at `fb`, k = 0, `vl` and `vh` (%) | 48.65, 49.91 | 49.05, 50.35 | 46.06, 48.89 | 46.41, 49.11 |
| duty at `fb`, k = 62, `vl` and `vh` (%) | 45.31, 47.88 | 45.55, 48.19 | 43.15, 46.62 | 43.21, 46.58 |

  The copy takes 14 to 17 % off T_fix. 4.8 GHz then locks at a code above 0, and T_fix
  between k = 0 and 62 puts T_fix/T at 0.49 to 0.52 at 125 C and 0.39 at -40 C. Both are
  still above 0.35. The whole line moves up by 4 to 8 %, so f_max gains margin at ss
  while f_min rises at ff: at ff 125 C (the same deck, 5.8 minutes) the ring at k = 62,
  `vl` runs at 3.137 GHz on the product's cells and 3.280 GHz on the copies, so
  range_low's 3.2 GHz is lost at nominal devices. T_fix there falls from 85.04 to 77.02
  ps (k = 0) and from 93.86 to 81.01 ps (k = 62), and the duty at `fb` moves by 0.13 to
  0.40 points. The faster input stage also loads the previous cell's output with more
  gate, and its threshold moves from lvt to slvt, so the injection memory of
  doc/notes/63 needs its run again.
- **Stands:** T_fix/T at ss's highest lock point is not met, and the copy's stages cost
  range_low at ff, so they are not taken into the ring. Meeting 0.35 needs about 73 ps
  of fixed delay at 125 C, 29 % below the copy's.
