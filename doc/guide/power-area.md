# Power by block and area estimate

The analog core draws 0.826 mW at tt and 4 GHz, half of it in the voltage-to-current
converter, and its devices and capacitors take an estimated 176 um², two thirds of it the
loop filter capacitor. Both figures are for the analog core alone. The logic's power and
area come from its flow (`doc/guide/flow.md`).

## Power by block

The power bench runs `mdll_core` locked at 4 GHz with every leaf instance on its own source
at the corner's supply (0.7 V at tt). It takes the line code and lock point of the loop bench's preset (the ring on its
converter at codes 16 and 48, then the whole core open loop at the chosen code), and reuses
the loop bench's functions for both. The core then runs closed by its own detector and pump,
with the code static and `pd_en` high, and the bench averages each source's current over a
fixed count of reference cycles.

The per-block netlist is written into the run folder at every run from the committed
`mdll_ring` and `mdll_core`. The vdd pin of each leaf instance is renamed to a net of its own
(`vdd_xcp`, `vdd_xla0`), which each level passes up as an extra port, and the deck puts one
source on each. The bench stops if any device of the levels themselves sits on `vdd`,
because its power would then belong to no block. The core's own `vdd` pin keeps a source,
and the bench prints its power (`power_rest_uw`), which must be zero.

| Part | Setting |
|---|---|
| Reference | 250 MHz, 20 ps edges, through the clock buffer pair (4 and 16 fins), as in the loop bench |
| Logic outputs | static levels through one kit inverter (4 fins) each, `drvinv`, on their own supply |
| Line code, presets | the preset's code (k = 34 at tt), presets off (`pre1 = pre0 = 0`) |
| Start | `vc` at the lock point (`.ic`), the ring parked by `hold` |
| Launch | `hold` falls 0.375 of a period before reference rise 4, `pd_en` rises one period later |
| Measured | rises 12 to 20: 8 cycles after 8 to settle, read between the reference edges at the core |
| Load | 20 fF on `ck_out` |
| Transient | the loop bench's options: trap, 5 ps maximum step, KLU, from `uic` |

The bench checks lock before it reports. The timing error at each measured reference edge
must lie within a quarter of the output period, or the bench fails. The mean power of a
source is the integral of its current over the window, with its ends interpolated, times
the supply, divided by the window (`mean_power` in `benches/power.py`, tests in
`tests/test_power.py`).

You run it with

```
make power                # CORNER=tt by default, run folder build/power_tt
```

and it prints each instance's power, then `power_<block>_uw` for every block,
`power_total_mw`, the code, the lock point and `vc` over the window, the timing error, and
`power_halves_drift_pct`, the change of the total from the first four measured cycles to the
last four. It is not a bench of the sign-off run. Its figure goes into the datasheet.

### Where the power falls

Each block's figure is what its own supply delivers. The charge that switches a block's
inputs comes from the block that drives them, so some blocks read almost nothing:

- The banks read nearly zero. Their switched capacitors are charged by the cells'
  swing, so the banks' share is in the cells' figure.
- The latches hold a static code. `sel` and `selb`, which open them once a reference cycle,
  come from the divider, which carries that charge.
- The output buffer carries its 20 fF load, about 39 uW of its 93 uW at 4 GHz.

### Figures at tt

Schematic, design run of commit e4e7c6c (`make power`, tt, 25 C, 0.7 V, code 34, lock
point 0.3372 V). The timing error went from -4.31 to -2.85 ps over the measured cycles, and
the total moved by -0.041 % from the first half to the second.

| Block | Instances | Power (uW) | Share |
|---|---|---|---|
| v2i | 1 | 426.35 | 51.6 % |
| cells | 2 | 115.77 | 14.0 % |
| outbuf, with its 20 fF load | 1 | 92.71 | 11.2 % |
| cp | 1 | 65.37 | 7.9 % |
| vref | 1 | 61.25 | 7.4 % |
| injmux | 1 | 18.77 | 2.3 % |
| pfd | 1 | 17.21 | 2.1 % |
| comparators | 2 | 12.08 | 1.5 % |
| div16 | 1 | 11.21 | 1.4 % |
| lockdet | 1 | 5.34 | 0.6 % |
| latches | 10 | 0.011 | 0.0 % |
| banks | 2 | 0.003 | 0.0 % |
| total | 24 | 826.1 (0.8261 mW) | |

The converter's figure holds its regulation loop, the pass device and `Rup` into `Rs`, the
diodes that bias the cells (`vbp`, `vbn`) and the pump's `ib`. The cells' starving devices
copy that current from their own supply, so the cells' figure is the ring's switching. The
ladder draws 0.7 V over its 8 kohm.

The run took 4.1 minutes of one core: 1.5 minutes for the preset (the code search's decks
came from the deck cache, 2.1 minutes without it) and 2.6 minutes for the locked run of
82 ns.

### Against the loop bench

The loop bench reads 0.8235 mW at tt (`loop.power_mw`, the core on one source over its
judged cycles 46 to 61, clean-clone CI run of commit 07dda7a). A loop bench run on commit
45ee255, whose netlists are those of e4e7c6c, read the same 0.8235 mW (0.82353, with `vc`
at 0.3357 V over the judged cycles, 24.5 minutes of one core). The power bench reads
0.8261 mW, 2.5 uW (0.31 %) more.

The difference is the lock point. The power bench starts at the open loop's lock point
(0.3372 V) and measures 8 cycles later, with `vc` at 0.3370 V, still 1.3 mV above the
closed loop's settled value, which holds the detector's static error of about +2.5 ps. In
the loop bench's own run the core's power follows `vc` by 1.65 uW/mV (a straight line
through the 8-cycle windows from cycle 14 to 61, `vc` averaged over each window), which
gives 2.1 uW of the 2.5 uW. The remaining 0.5 uW, 0.06 % of the total, was not traced. The total
fell by 0.34 uW (0.041 %) from the first four measured cycles to the last four, so eight
more settling cycles would lower it by under 1 uW, and the bench keeps 8.

## Area estimate

`scripts/area.py` counts every device of `mdll_core` through its hierarchy, from the X lines
of `mdll_core` and `mdll_ring` and of the leaf blocks (the lock detector holds a cell and a
bank of its own). Nothing in this project uses `m=`, and the script fails on one. Each
device is counted under the leaf block that holds it, and what the levels hold themselves
(C_f) is counted as the loop filter.

Every transistor of nfin fins and gate length L takes (nfin + 2) fin pitches by
(L / 20 nm + 1) contacted gate pitches, L / 20 nm rounded up, with ASAP7's fin pitch of
27 nm and contacted gate pitch of 54 nm. The rule counts each device as its own diffusion
island, with a fin pitch of spacing on either side of its fins and a gate pitch for its
contacts beside its gates, since nothing analog is drawn to share them. A 1-fin device at
20 nm takes 0.0087 um² and an 88-fin starving device at 40 nm 0.394 um².

ASAP7 has no capacitor device, so every designed capacitor (C_f of 1.65 pF, the converter's
150 fF, the pump's 110 fF, the lock detector's filters, the comparators' 2 fF) is counted
as NMOS slvt gate capacitance. `benches/unit/moscap.sp` measures one unit (16 fins, 20 nm,
gate on `vc`, source, drain and body on `vss`) at `vl`, `vm` and `vh`. At tt it reads 0.741,
0.894 and 0.975 fF, so 14.12, 17.04 and 18.57 fF/um² of the rule's footprint (0.0525 um²).
The estimate takes the least, 14.12 fF/um², so that every capacitor holds at least its value
across the window. Wire loads (`{cwire}`) are not devices. ASAP7 has no resistor device
either, and the 13 resistors (849.6 kohm in all) are listed but not counted.

You run it with

```
make area                 # run folder build/power_area
```

and it prints a table by block, then `area_<block>_um2` for each, the device count and the
totals. It takes under a second.

### Figures

Estimate from device footprints before layout, netlists with the divider's stage-0 hold and
the early sampler of doc/notes/164 (design run of `make area`), density from
`benches/unit/moscap.sp` at tt.

| Block | Devices | Fins | Transistors (um²) | Capacitors (fF) | Capacitors (um²) | Area (um²) | Resistors |
|---|---|---|---|---|---|---|---|
| injmux | 8 | 96 | 0.327 | | | 0.327 | |
| cells | 12 | 480 | 1.995 | | | 1.995 | |
| banks | 40 | 434 | 1.499 | | | 1.499 | |
| latches | 140 | 260 | 1.575 | | | 1.575 | |
| div16 | 81 | 178 | 1.000 | | | 1.000 | |
| pfd | 64 | 361 | 1.426 | | | 1.426 | |
| cp | 27 | 517 | 1.995 | 410.0 | 29.029 | 31.024 | |
| v2i | 13 | 286 | 1.650 | 150.0 | 10.620 | 12.271 | 3, 41.6 kohm |
| vref | 32 | 74 | 0.402 | | | 0.402 | 6, 8.0 kohm |
| comparators | 34 | 582 | 2.896 | 16.0 | 1.133 | 4.028 | 2, 600 kohm |
| lockdet | 80 | 602 | 2.620 | 302.5 | 21.418 | 24.038 | 2, 200 kohm |
| outbuf | 8 | 258 | 0.799 | | | 0.799 | |
| loop filter (C_f) | | | | 1650.0 | 116.825 | 116.825 | |
| total | 539 | 4128 | 18.183 | 2528.5 | 179.025 | 197.208 | 13, 849.6 kohm |

C_f is three fifths of the area. As a MOS capacitor it also changes with `vc` and with the
process, and it leaks onto `vc` (doc/notes/130). The netlist and every loop figure keep
the ideal C_f.
