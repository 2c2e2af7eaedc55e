# Range at the top: the cells' fixed delay and own load

- **Failed:** range_high missed at nominal devices on the cells of note 63: f_max at
  k = 0, `vh` was 4.59 GHz at ss 125 C and 4.57 GHz at ss -40 C, while range_low held
  by 2 % (3.14 GHz at ff 125 C, k = 62, `vl`; line bench, CI run of commit 76b4d5c).
  Both rows need f_max(ss) / f_min(ff) >= 1.5, and the line gave 1.46.
- **Cause:** two parts of the period that the bank and the converter do not scale.
  The mux, the input inverters and the switches add a fixed delay, and a cut of it
  shortens the period by about the same picoseconds at both ends: slvt input
  inverters took 9.2 ps off at ss 125 C (k = 0, `vh`) and 8.9 ps at ff 125 C (k = 62,
  `vl`), so f_min rose with f_max and the ratio only went from 1.46 to 1.48. The
  starving drains are most of each output's load, so their fins set the cell's base
  capacitance against the bank's, and fewer fins widened the line (attempts F, H and
  I).
- **Fix:** the mux's eight devices go from 8 to 12 fins, and the cells' starving
  devices from 112 to 88 fins at 2x Lmin (11/6 of the converter's current instead of
  7/3). The input inverters stay at 8 + 8 fins, lvt, as note 63 set them against
  injection memory. Fewer starving fins made the ring faster at k = 0, `vh` and slower
  at k = 62, `vl`, which is the ratio that range needs. With these cells (attempt I
  below) f_max is 4.91 GHz at ss 125 C and 4.93 GHz at ss -40 C, and f_min is 3.12 GHz
  at ff 125 C: 2.2 and 2.8 % inside range_high and 2.5 % inside range_low, nominal
  devices.
- **Checked:** the fixed part of the period fell from 132.0 to 116.7 ps at ss 125 C,
  k = 0 (T_fix/T at `vh` 0.605 to 0.572; `benches/unit/tfix.sp` cut to k = 0, design
  runs). The mux's fb->x and ref->x falls stay equal (8.02 to 7.34 ps at tt,
  `benches/unit/injmux.sp`), and its fb path depends on the level of ref as before:
  free cycles with ref high 3.51 ps shorter than with ref low on the cells of note 63,
  3.59 ps on these (design runs at tt). At tt `benches/review/dr6.sp` runs the ring at
  2.22 GHz with vc at 0 V (`fb` swing 0.69 V, pump up current 6.2 uA), and
  `benches/review/dr1.sp` launches both cores 8.5 ps after ref with `early` right (design
  runs on these cells).
- **Still open:** only the two end points were run on these cells. The line bench's
  overlaps and steps, the 4 GHz code at tt, the lock detector's replica (it is one of
  these cells, DR-3), DR-2, the loop and the model's fit were characterised on the
  cells of note 63 and need their runs again. Mismatch seeds are not run.

## Fast end-point deck

The line bench's ring deck measures one code if you give it `ncodes=1`. With
`down=0` that code is k = 0 and with `down=1` it is k = 62, each after the same 30 ns
for the converter to settle, then over four periods:

```
python3 scripts/spice.py benches/line_ring.sp --corner ss --temp 125 --set level=1 --set down=0 --set ncodes=1
python3 scripts/spice.py benches/line_ring.sp --corner ff --temp 125 --set level=0 --set down=1 --set ncodes=1
```

A point takes 2 to 3 minutes against 7 to 14 for the line bench. On the cells of
note 63 it gave 4.589 GHz (ss 125 C, k = 0, `vh`) and 3.139 GHz (ff 125 C, k = 62,
`vl`), the line bench's 4.59 and 3.14 GHz. For the attempts the deck also measured
the highest and lowest `fb` and the bias lines over the same four periods.

## Attempts

Changes are against the cells of note 63. Frequencies are in GHz, schematic, nominal
devices, from the end-point deck in design runs, one ngspice process at a time (run
folders `A` to `I`, each with `ss125_hi`, `ss-40_hi` and `ff125_lo`).

| Attempt | Change | f_max ss 125 C | f_max ss -40 C | f_min ff 125 C |
|---|---|---|---|---|
| none | cells of note 63 | 4.589 | 4.57 (line bench) | 3.139 |
| A | input inverters slvt, 8 + 8 fins | 4.791 | 4.793 | 3.230 |
| B | 200 fF from `vbp` to vdd and from `vbn` to vss in each cell | 4.855 | 2.508 | 3.410 |
| C | input inverters slvt, 12 + 12 fins | 4.879 | 4.863 | 3.263 |
| D | input inverters slvt, 16 + 16 fins | 4.884 | 4.863 | 3.257 |
| E | D, mux 12 fins | 5.009 | 4.975 | 3.310 |
| F | E, starving devices 100 fins | 5.141 | 5.133 | 3.297 |
| G | F, 4 fF on each cell's output | stopped | 4.386 | 3.081 |
| H | mux 12 fins, starving devices 100 fins | 4.785 | 4.788 | 3.153 |
| I | mux 12 fins, starving devices 88 fins (taken) | 4.908 | 4.933 | 3.121 |

Attempts A, C and D are the slvt input inverters that note 63 left untaken: C and D
meet range_high, and all three lose range_low. Their threshold stays near mid-rail
(0.478 vdd against 0.490 for lvt at ss 125 C, DC sweep of the inverter alone), so they
would keep the fix of note 63. Attempt B decouples the bias lines. The ring's kicks on
the bias lines are large (in attempt C, 76 to 92 mV peak to peak on `vbn` and 100 to
150 mV on `vbp`), and without them both ends run faster, f_min more than f_max, so the
ratio falls. At ss -40 C the ring ran at about half speed with that capacitor on
`vbp`, which lies inside the converter's regulation loop. The cause was not looked
into. Attempt G slows every stage through a fixed capacitance, and it slowed the fast
end more than the slow one.

In every attempt `fb` swung to within 11 mV of ground and to within 39 mV of vdd
over the four periods measured. On the cells taken (attempt I) it reached -5 to
657 mV at ss 125 C (vdd 0.665 V), -7 to 665 mV at ss -40 C and 7 to 701 mV at ff
125 C (vdd 0.735 V), where the cells of note 63 reached 4 to 708 mV.
