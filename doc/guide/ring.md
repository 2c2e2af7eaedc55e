# Ring side: mux, cells, banks, latches, divider, output buffer

## Ring

The ring is three inverting stages: the injection mux `mdll_injmux` and two
current-starved cells `mdll_csinv`. Bank A (`mdll_capbank`) loads the output of
cell 1 and bank B the output of cell 2 (`fb`). The line code k = 0..62 sets
A = ceil(k/2) and B = floor(k/2), so one step of k adds one unit to one bank. Ten
latches (`mdll_latch`) pass the code to the banks only while `sel` is high, that
is inside the injected cycle. `mdll_ring` holds the mux, the cells, the banks and
the latches, and `mdll_core` adds the divider `mdll_div16` and the output buffer
`mdll_outbuf`.

| Port | Direction | Meaning |
|---|---|---|
| `ref` | in | reference clock (through the mux's ref branch while `sel` is high) |
| `sel`, `selb` | in | injection select from the divider |
| `a0..a4`, `b0..b4` | in | line code, banks A and B |
| `vbp`, `vbn` | in | starving bias from the converter |
| `x` | out | mux output, to the divider's reset term |
| `fb` | out | ring output, to divider, detector and output buffer |
| `qa0..qa4`, `qa0b..qa4b` | out | latched bank A bits, for the lock detector's replica bank |

## Junction areas

The ASAP7 cards compute junction capacitance from the instance parameters
`asej`, `adej`, `psej` and `pdej` and leave them at zero by default. Every device
of the ring side carries them, by one rule. A device of nfin fins has a diffusion
nfin fin pitches wide (W = nfin x 27 nm) and half a gate pitch long (L = 27 nm),
so

asej = adej = W L, psej = pdej = 2 (W + L) (in m^2 and m).

A 24-fin device then has 0.675 fF of sidewall junction on each side at 0 V
(the cards' default CJSWS of 0.5 fF/um). `benches/unit/junction.sp` prints the
junction capacitance of three devices from the operating point; every figure
is zero when the parameters are missing.

## Mux

The mux is two clocked inverters on `x`: the fb branch is enabled while `sel` is
low, the ref branch while `sel` is high, so x = !(fb !sel + ref sel). In both
branches the enable devices sit next to `x`. A disabled branch is then cut off
from `x` at its enable devices, and the fb path does not depend on the level of
`ref`. The two branches are alike (8 fins, slvt), so ref->x and fb->x have the
same delay. The mux is the only stage that no current controls, so its delay is
the larger part of T_fix; slvt devices keep it short at 125 C and 0.665 V.

While `sel` and `selb` are both high for one gate delay (the divider raises
`sel` one gate before it drops `selb`), neither PMOS branch conducts and `x` holds
its level on its own capacitance. That happens only with `fb` and `ref` low and
`x` high, so nothing moves.

## Cells

A cell is a switching pair (24 fins each, slvt) between two starving devices
(56 fins at 2x minimum length, lvt). The starving devices mirror the converter's
bias diodes (7:1 on `vbp`, 7:6 on `vbn`), so a cell carries about 7/6 of the
converter's current i. Their size keeps the duty mismatch and flicker low, and
with the fixed load it sets the line's centre. The
switching devices are slvt so that the starving devices, not the switches, set
the slope of the output edge at the weak corner (ss, 125 C, 0.665 V); T_fix then
stays small.

## Banks

A bank is a fixed load and five switched bits on one cell output.

- The fixed load is an NMOS and a PMOS gate capacitor of 276 fins each. With the
  starving devices' size it sets the centre of the line, so that range_high at
  ss, 125 C and range_low at ff, 125 C have about equal margins.
- Bit i is one switch pair (NMOS and PMOS, 2^i x `sw` fins each) and one
  capacitor pair (NMOS and PMOS, 2^i x `cap` fins each) behind it. The capacitor
  pair is flat over the swing, so rising and falling edges see the same load.
- The node between the switches and the capacitors carries a wire load of 2^i
  times `cwire`, so the weights stay binary at any wire load. With one `cwire` a
  node, bits 0 to 3 would carry four wire loads against one for bit 4, and the
  major carry would run backwards.

A unit on cell 1's output moves the period more than one on `fb`, and a unit is
mostly switch, junction and wire, because the 1-fin transmission gate shields
its capacitor. Bank A therefore uses the smallest unit (`cap` = 1, `sw` = 1, the
defaults, also for the lock detector's replica of bank A) and bank B a unit with
twice the capacitor (`cap` = 2, set on its instance in `mdll_ring`). The largest
step is at k = 0 and the low edge of the window, where the load is smallest.
Note that a stronger switch on bank B (`sw` = 2, with `cap` = 3) evens the two
banks' steps but reverses bank B's major carry at ff, 125 C, so it is not used.

| Parameter | Bank A | Bank B | Meaning |
|---|---|---|---|
| `cap` | 1 | 2 | capacitor fins (NMOS and PMOS each) of one unit |
| `sw` | 1 | 1 | switch fins (NMOS and PMOS each) of one unit |

## Latches

A latch is transparent while `sel` is high. The code bit enters through an
inverter, so the logic drives one gate and never the pass gate. The latch keeps
the inverted bit and its complement internally, and the two 4-fin output
inverters give q = d and qb = !d for the bank switches (up to 16 fins a side on
bit 4, twice that with the lock detector's replica bank).

## Divider

`mdll_div16` is generated by `scripts/gen_div16.py`; edit the generator and run
it, never the netlist. Four TSPC flops, clocked by `fb` through two inverters,
count the rising edges of `fb`. A fifth TSPC flop toggles `tc` on the 16th edge.
The `hold` input goes through an inverter into the divider, and a second
inverter drives the internal `hold` of the five flops and of the select latch.
While `hold` is high the count is parked at 0 and `sel` is high.

The select is an SR latch. It is set after the falling edge of `fb` that precedes
the 16th rising edge, and reset by the later of the injected `x` fall and the
16th `fb` rise, through four gates that are no faster than the mux. On reset
`selb` rises one gate before `sel` falls, and on set `sel` rises one gate before
`selb` falls. The select path is lvt, because `sel` must fall before `fb` falls
again.

## Output buffer

`mdll_outbuf` is four inverters tapered by about 2.8 (4, 12, 32 and 80 fins) into
the 20 fF clock load. The first stage loads `fb` with 4 + 5 fins. It sees the
ring's slow edges, so its switching threshold sets the duty cycle, and its PMOS
has one fin more than its NMOS to put that threshold at vdd/2.

## Line bench

`benches/line.py` measures the open-loop ring with every load of the core at
every line code, with `vc` at the preset taps `vl` and `vh`. The deck
(`benches/line_ring.sp`) reads the tap from `mdll_vref` itself, so the window
follows the ladder. You run it with

```
python3 benches/line.py --corner ss --temp 125
```

Each tap is one ngspice run. The converter gets 30 ns to start from zero (it needs about 25 ns at ss, 125 C, `vl`), then
the code steps through 0 to 62, one code every 3 ns, from pulse sources that
count like the logic's code. The ring is read over four periods from 0.5 ns after
each change, so a code must reach about 1.6 GHz to fit its slot; a code that does
not fit is an overrun and fails the bench. The two taps run side by side, and the
comparators' trip-point deck (`benches/line_window.sp`) runs after them. The bench
takes about 7 to 8 minutes on two cores a corner and temperature. It prints:

| Figure | Meaning |
|---|---|
| `f_min_ghz_nominal` | lowest frequency, k = 62 at `vl` |
| `f_max_ghz_nominal` | highest frequency, k = 0 at `vh` |
| `overlap_min_nominal` | least overlap of two adjacent codes, in steps |
| `overlap_carry_nominal` | the same over the two major carries (k 30->31 and 31->32) |
| `step_max_pct` | largest period step of one code, % of the period |
| `step_carry_pct` | largest step at the two major carries |
| `cmp_trip_lo_v`, `cmp_trip_hi_v` | comparator trip points, which must lie outside `vl` and `vh` |

The overlap of codes k and k+1 is the top of the slower code's range less the
bottom of the faster one's, divided by the larger of the pair's two steps, at
`vl` and at `vh`. The bench writes the table of every code to `line_table.csv`
and the tuning curves to `line_<corner>_<temp>.png`. The figures are for nominal
devices; the rows of the specification also need the mismatch seeds, which the
bench does not run yet, so it prints its figures with the suffix `_nominal`.

## Benches

Every input of a ring-side bench reaches its block through an inverter pair of
kit devices (4 and 16 fins for clocks, 2 and 4 fins for static controls) from a
source with 20 ps edges, and every block is loaded by its next stage.

| Bench | What it shows |
|---|---|
| `benches/unit/junction.sp` | junction capacitance of three devices at the operating point |
| `benches/unit/injmux.sp` | ref->x and fb->x falling delays; free cycles with `ref` low and high |
| `benches/unit/tfix.sp` | T_fix from the period against converter current at k = 0 and 62 |
| `benches/unit/div16_ring.sp` | the ring closed by the divider, from `hold`, injected every cycle |
| `benches/unit/div16_speed.sp` | the divider counting a ring cell's output |
| `benches/unit/outbuf.sp` | duty and delay of the output buffer at 3.2 and 4.8 GHz |
| `benches/dr1.sp` | one calibration trial from `hold`, a fast and a slow core |
| `benches/dr2.sp` | injection with the reference shifted +-0.4 T_out |

`benches/dr2.sp` takes `dr2case` (1 to 4), so you can run its four cases side by
side, each with its own calibration run:

```
for c in 1 2 3 4; do
  python3 scripts/spice.py benches/dr2.sp --corner tt --set dr2case=$c --dir build/dr2_$c &
done; wait
```

With `dr2case=0` (the default) it runs the four cases in turn.

## Measured

Line bench, nominal devices, converter and ladder of this tree (window at 0.35
and 0.60 vdd). The 125 C rows were run with the fixed load at 260 fins, the
others with the present 276 fins. Minutes are for two processes side by side
(one at ff, -40 C):

| Corner | f_min (GHz) | f_max (GHz) | Least overlap (steps) | Carry overlap (steps) | Largest step (%) | Carry step (%) | Minutes |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 2.69 | 5.57 | 93 | 213 | 0.55 | 0.20 | 7.1 |
| ss, 125 C | 2.54 | 4.93 | 84 | 205 | 0.53 | 0.21 | 7.1 |
| ff, 125 C | 3.34 | 7.07 | 110 | 296 | 0.50 | 0.16 | 7.5 |
| ff, -40 C | 2.96 | 6.32 | 93 | 245 | 0.57 | 0.21 | 13.6 |

With the fixed load at 276 fins the ring reaches 4.77 GHz at ss, 125 C, k = 0,
`vh`, and 3.24 GHz at ff, 125 C, k = 62, `vl`, so range misses by about 1 % at
the hot corners (design note 45).

Unit benches at tt, 25 C:

| Bench | Figure |
|---|---|
| `junction.sp` | cell switches 0.57 fF (NMOS drain) and 0.68 fF (PMOS drain), bank bit-4 switch 0.39 fF |
| `injmux.sp` | fb->x 10.39 ps, ref->x 10.40 ps; free cycle 245.57 ps with ref low, 246.48 ps with ref high |
| `outbuf.sp` | duty 50.49 % at 3.2 GHz and 50.69 % at 4.8 GHz (input 50.57 and 50.65 %), delay 49.5 ps, 73 and 109 uW |
| `tfix.sp` | T_fix 50.8 ps at k = 0 and 50.1 ps at k = 62; T_fix/T at `vh` 0.28 and 0.23 |
| `div16_ring.sp` (k = 0, vc = 0.34 V) | no missed injection, 16 `fb` rises and one `tc` edge a reference cycle, `sel` falls 52.9 ps after the later of the injected `x` fall and the 16th `fb` rise and 31.8 ps before `fb` falls; injected cycle 15.0 ps longer than the ring's own |
| `dr1.sp` | both cores launch 11.96 ps after ref; `early` 1 at k = 0 and 0 at k = 62 |
| `dr2.sp`, case 1 (k = 62, vc = 0.30 V) | no missed injection; a cycle launched after the ring waited is 52.2 ps longer than the ring's own (design note 47) |
