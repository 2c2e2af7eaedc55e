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
`ref`. The two branches are alike (12 fins, slvt), so ref->x and fb->x have the
same delay. The mux is the only stage that no current controls, so its delay is
the larger part of T_fix; slvt devices keep it short at 125 C and 0.665 V.

While `sel` and `selb` are both high for one gate delay (the divider raises
`sel` one gate before it drops `selb`), neither PMOS branch conducts and `x` holds
its level on its own capacitance. That happens only with `fb` and `ref` low and
`x` high, so nothing moves.

## Cells

A cell is an input inverter (8 + 8 fins, lvt) and a current-starved stage: two
switches (24 fins each, slvt) next to the rails and two starving devices (88 fins
at 2x minimum length, lvt) next to the output. The cell does not invert; with the
mux the ring has one inversion. The starving devices mirror the converter's pass
device and vbn diode 11:6, so a cell carries about 11/6 of the converter's current
i. Their size keeps the duty mismatch and flicker low; their drains are most of
the output's load (the banks carry no fixed load), so more fins made the ring
slower. At 88 fins the drains load the output less than the 112 fins of
doc/notes/63, which widens the line at both ends (doc/notes/87).

The input inverter switches near mid-rail. A ring node is therefore half way
through its swing before the next cell's switches move, and it reaches its rail
before it is reversed. With the switches next to the rails, the node between a
switch and its starving device settles through the switch in a few ps and stores
no charge from one edge to the next. Both matter for injection: the first edge
after an injected one must not depend on where the ring was before it
(doc/notes/63). The input inverters add fixed delay to T_fix.

## Banks

A bank is five switched bits on one cell output; it has no fixed load.

- Bit i is one switch pair (NMOS and PMOS, 2^i x `sw` fins each) and one
  capacitor pair (NMOS and PMOS, 2^i x `cap` fins each) behind it. The capacitor
  pair is flat over the swing, so rising and falling edges see the same load.
- The node between the switches and the capacitors carries a wire load of 2^i
  times `cwire`, so the weights stay binary at any wire load. With one `cwire` a
  node, bits 0 to 3 would carry four wire loads against one for bit 4, and the
  major carry would run backwards.

A unit on cell 1's output moves the period more than one on `fb`, and a unit is
mostly switch, junction and wire, because the 1-fin transmission gate shields
its capacitor. Bank A uses a unit of 2 capacitor fins (`cap` = 2, `sw` = 1, the
defaults, also for the lock detector's replica of bank A) and bank B a unit of 3
(`cap` = 3, set on its instance in `mdll_ring`). The largest step is at k = 0 and
the low edge of the window, where the load is smallest.

| Parameter | Bank A | Bank B | Meaning |
|---|---|---|---|
| `cap` | 2 | 3 | capacitor fins (NMOS and PMOS each) of one unit |
| `sw` | 1 | 1 | switch fins (NMOS and PMOS each) of one unit |

## Latches

A latch is transparent while `sel` is high. It takes `sel` and `selb` from the
divider, so it holds no select inverter of its own (14 devices). The code bit
enters through an inverter, so the logic drives one gate and never the pass gate.
The latch keeps the inverted bit and its complement internally, and the two 4-fin
output inverters give q = d and qb = !d for the bank switches (up to 16 fins a side
on bit 4, twice that with the lock detector's replica bank).

## Divider

`mdll_div16` is a ripple counter of 81 devices. A buffered copy of `fb` (`fbi`, also
the lock detector's early sampler's input) clocks the first of four TSPC toggle stages,
and each later stage is clocked by the one before it. A fifth stage, clocked by the last
count stage, toggles `tc` on each 16th rising edge of `fb`, and a static inverter drives
`tc` to the logic. The ripple puts `tc` 97 to 177 ps after the 16th rise (doc/notes/76,
164). The `hold` input goes through an inverter, and a second inverter drives the reset of
stages 1 to 4 and of the select latch. While `hold` is high the count is parked at 0 and
`sel` is high. Stage 0 has a hold of its own, which falls only once `fb` is high after
`hold` falls: `hold` is released on the fall of `ref`, and `fb` = !`ref` rises about 100 ps
later, so that rise belongs to the park and the sixteen rises counted are the ring's own
after the launch (doc/notes/164).

The select is a latch node `pb` with a weak keeper and two stacks. The set stack
(five NMOS) pulls `pb` low when the count is 15 and `fb` is low, after the falling
edge of `fb` that precedes the 16th rising edge. The reset stack (three PMOS) pulls
`pb` high when `x` is low, `fb` is high and `hold` is low, that is after the later
of the injected `x` fall and the 16th `fb` rise, through gates no faster than the
mux. `sel` is driven from `pb` and `selb` from `sel`, and both feed the mux and the
ten latches. The reset must land before `fb` falls again after the injected edge,
because the mux holds `x` low until `sel` falls, which stretches the injected cycle and
makes a late ring later still. The stack's `hold` and `fbb` devices have 8 fins and the
`sel` inverter 12, so that `sel` falls about 63 ps after the 16th rise at ss with the
doubled wire load (doc/notes/100). At ss and 4.8 GHz the divider's unit deck did not
show `sel` reset (doc/notes/75), so the select timing there is not yet proven.

## Output buffer

`mdll_outbuf` is four inverters tapered by about 2.8 (10, 24, 64 and 160 fins of gate) into
the 20 fF clock load. The first stage sees the ring's starved edges, which rise more slowly
than they fall, so its switching threshold sets the duty cycle. `fb` has half its period high
at about 0.45 vdd (0.435 at ff, 0.48 at ss), so the stage pairs a 5-fin rvt PMOS with a 5-fin
lvt NMOS and loads `fb` with 10 fins (doc/notes/91-duty-buffer-threshold).

## Line bench

`benches/line.py` measures the open-loop ring with every load of the core at
every line code, with `vc` at the preset taps `vl` and `vh`. The deck
(`benches/line_ring.sp`) reads the tap from `mdll_vref` itself, so the window
follows the ladder. You run it with

```
python3 benches/line.py --corner ss --temp 125
```

Each tap is one ngspice run. The converter gets 45 ns to start from zero (it needs about 25 ns at ss, 125 C, and 38 ns at ss, -40 C, `vl`), then
the code steps through 0 to 62, one code every 1.8 ns, from pulse sources that
count like the logic's code. The ring is read over two periods from 0.4 ns after
each change, so a code must reach about 2.14 GHz to fit its slot (the slowest code
at `vl` runs at 2.29 GHz at ss); a code that does not fit is an overrun and fails
the bench. The two taps and the comparators' trip-point deck (`benches/line_window.sp`)
run one after another, or side by side with `--jobs 2`. At ss, -40 C a tap took 7.9 and
8.1 minutes and the window deck 1.3, on two cores of a loaded machine (design run). It prints:

| Figure | Meaning |
|---|---|
| `f_min_ghz_nominal` | lowest frequency, k = 62 at `vl` |
| `f_max_ghz_nominal` | highest frequency, k = 0 at `vh` |
| `overlap_min_nominal` | least overlap of two adjacent codes, in steps |
| `overlap_carry_nominal` | the same over the two major carries (k 30->31 and 31->32) |
| `step_max_pct` | largest period step of one code, % of the period |
| `step_carry_pct` | largest step at the two major carries |
| `step_min_pct` | least signed step, zero or less where a pair is non-monotonic |
| `cmp_trip_lo_v`, `cmp_trip_hi_v` | comparator trip points, which must lie outside `vl` and `vh` |

The overlap of codes k and k+1 is the top of the slower code's range less the
bottom of the faster one's, divided by the larger of the pair's two steps, at
`vl` and at `vh`. The bench writes the table of every code to `line_table.csv`
and the tuning curves to `line_<corner>_<temp>.png`. These figures are for nominal
devices, so they carry the suffix `_nominal`. The decks run at a 4 ps step, which
puts up to about 0.15 % of period of numerical error on each step and reads the
frequencies 0.1 to 0.5 % low (doc/notes/93-line-step-at-4ps).

### Mismatch

The rows of the specification take the worse of nominal devices and 20 mismatch seeds. In
sign-off the line bench runs its nominal part and then its mismatch part on one process:

```
python3 benches/line.py --part both --corner ff --temp -40
```

Every transistor of the ladder, the converter, the mux, the two cells and the two banks
(105 devices) gets `delvtrand` from a normal law of 20 mV/sqrt(nfin), one draw per device,
from seeds 1 to 20. The deck (`benches/line_mc.sp`) states the sigma of one fin in its
source `Vsigma`, and `scripts/mismatch.py` reads the device list from the netlist and writes
the draw, as for the duty bench. The divider, detector and output buffer on `fb` are loads
with nominal devices.

The mismatch part measures, for each seed and tap, only the codes that the range, overlap
and step figures need. Each seed and tap is one ngspice run.

| Tap | Codes | For |
|---|---|---|
| `vl` | 29 to 33, 62 | f_min (k = 62), both major carries with their neighbours |
| `vh` | 0, 29 to 33 | f_max (k = 0), both major carries with their neighbours |

The converter must start each run in its running state, because a code's frequency moves by
about 3 % for each millivolt of the amplifier's output `o1`, and the ring's ripple moves that
state off the operating point by several millivolts (doc/notes/94-line-mc-running-state).
The start deck (`benches/line_start.sp`) holds the ladder and converter alone and gives every
seed's draw to their devices. The same draw vector is used as in the ring deck, so each
device gets the same value in both. A 200 ns transient from zero finds each seed's point at
both taps, in one ngspice run. The nominal devices then run with 20 ns to their first code,
and the shift of each converter node from its operating point is added to every seed's own
point. A seed waits 8 ns at `vl` and 4 ns at `vh` and reads its first code twice in a row.
Where the two reads differ by more than 0.01 %, the run is repeated with 20 ns to the first
code. Each later code is read over two periods from 0.3 ns after a change of one code, or
1 ns after the jump to k = 62 or from k = 0. Its slot holds three of its nominal periods at
that tap with 20 % to spare. The runs take a 2 ps step (doc/notes/93-line-step-at-4ps), and a
run that stops on "timestep too small" is repeated at 1.9 ps.

For each measured pair (k = 29 to 32 and the next code) the bench forms the overlap and both
steps for each seed, and takes the mismatch figure: the worse of the worst sample and the
mean minus (for the overlap) or plus (for the step) three sample sigmas. Each figure is then
the worse of that and the nominal devices' own run. `overlap_min` is the least of the
measured pairs' figures and the nominal table's overlap of every other pair, so away from
the carries it is a nominal figure. A step counts by its size for `step_max_mismatch_pct`.
A pair whose next code is faster at both taps is non-monotonic. Its steps are zero or
negative, and its overlap is the common part of the two ranges divided by the larger step's
size, so the bench prints it with the rest. `step_least_mismatch_pct` (the least signed step,
worst of nominal and mismatch figure) and `nonmonotonic_samples` show such pairs.

| Figure | Meaning |
|---|---|
| `f_min_ghz` | k = 62 at `vl`, the higher of nominal and mismatch figure |
| `f_max_ghz` | k = 0 at `vh`, the lower of nominal and mismatch figure |
| `overlap_min` | least overlap over every pair, in steps (measured pairs under mismatch, the rest nominal) |
| `overlap_carry` | the same over the two major carries |
| `step_max_mismatch_pct` | largest step of the measured pairs, % of the faster code's period |
| `step_carry_mismatch_pct` | the same over the two major carries |
| `step_least_mismatch_pct` | least signed step of the measured pairs, zero or less where a pair is non-monotonic |
| `nonmonotonic_samples` | seed, pair and tap samples with a step of zero or less |
| `selection_covers` | 1 if no pair left out reaches the figures within three of the largest sigmas |
| `slot_vs_table_pct` | largest difference between the nominal devices' run and the nominal table (4 ps) |
| `first_code_drift_pct` | largest change between the two reads of a run's first code |
| `seed_runs_long_wait` | runs repeated with 20 ns to the first code |
| `line_mc_minutes` | minutes of the mismatch part |

The bench writes every run's frequencies to `line_mc_samples.csv` and each measured pair's
figures to `line_mc_pairs.csv`. The full sweeps run on three processes with

```
make line-mc CORNER=ff TEMP=-40             # the share rule's codes
make line-mc CORNER=ff TEMP=-40 CODES=all   # every code
```

The share rule adds both codes of every pair whose nominal step, at either tap, is at least
0.75 of the largest, or whose nominal overlap is at most 1.25 times the least. These targets
take the nominal table of `make line` at the same corner when there is one, and otherwise
run the nominal part's two taps first.

#### Sign-off runs

Measured with `signoff sim signoff/mdll.toml line --corner CORNER -j 2` (design runs of commit
7e91a56, schematic, seeds 1 to 20, one process for each temperature on a machine shared with
other jobs). The least step is signed, and the repeated runs are those run again with 20 ns to
their first code, out of 40.

| Corner | f_min (GHz) | f_max (GHz) | Least overlap (steps) | Carry overlap (steps) | Largest step (%) | Least step (%) | Non-monotonic samples | Repeated runs | Nominal part (min) | Mismatch part (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 125 C | 2.705 | 4.614 | -89.7 | -89.7 | 0.817 | -0.043 | 0 | 16 | 6.6 | 43.5 |
| ss, -40 C | 2.841 | 4.349 | -1298.9 | -1298.9 | 1.139 | -0.342 | 7 | 10 | 6.9 | 45.9 |
| ff, -40 C | 3.642 | 6.062 | -104.5 | -104.5 | 1.084 | -0.062 | 0 | 2 | 9.3 | 34.0 |
| ff, 125 C | 3.602 | 6.816 | -9.6 | -9.6 | 0.871 | 0.069 | 0 | 1 | 9.0 | 30.6 |

f_min misses at ff (3.642 and 3.602 GHz against 3.2) and f_max at ss (4.614 and 4.349 GHz
against 4.8). The overlap at the carries is negative by the rule at every corner-temperature,
and the largest step under mismatch is 0.82 to 1.14 %, at the carries, against DR-4's 0.8 %.
The mismatch part takes 31 to 46 minutes a corner-temperature on one process against the aim
of 12. At ff a seed's first run takes 0.64 to 1.22 minutes at `vl` and 0.41 to 0.67 at `vh`,
and only 3 of 80 runs were repeated, so the runs' own length sets the time there. The end codes shorten a run from 40 to 62 ns (2.3 to 2.7 minutes in the earlier form)
to 19.5 ns at `vl` and 12 ns at `vh` at ss, which take 0.64 to 0.99 and 0.41 to 0.64 minutes.
The start from the seed's own converter state shortens the first code's wait from 20 ns to 8
and 4 ns, but 26 of the 80 runs at ss drifted by more than 0.01 % and ran again, at 1.0 to
2.8 minutes each, which is about 40 % of the part's time. The start deck takes 0.3 minutes.

At ss, 125 C the range figures agree with the earlier form's run (design run of commit
fb7eff6, same seeds and netlists): f_min 2.7054 against 2.7058 GHz and f_max 4.6136 against
4.6133 GHz. The single frequencies do not agree within 0.05 %, because 46 of the 252 that both
forms measured differ by more. k = 62 at `vl` reads 0.02 to 0.28 % lower in the sign-off form
(0.12 % with nominal devices), k = 29 at `vl` 0.01 to 0.29 % higher (0.05 %), and k = 0 at
`vh` agrees within 0.02 %. The steps at the carries agree within 0.074 % of period. The
converter's running state depends on the code, through the ring's ripple, and both forms read a
code 0.3 ns after a change of one code or 1 ns after a jump, well before the converter settles
again. Each reading therefore carries the codes before it: the earlier form came to k = 29 by
steps of one code from k = 0 and to k = 62 from k = 45, and the sign-off form starts from a
settled k = 29 and jumps to k = 62 from k = 33. Neither form reads a settled k = 62.

At ss, -40 C, against the logs of the earlier form's stopped run, seed 13 differs by up to
1.28 %. Its first code at `vl` still drifted by 0.073 % between the two reads after 20 ns, and
the earlier form read it after 20 ns from the nominal devices' state, so neither run of that
seed is settled. Seed 18 runs faster at k = 31 than at k = 30 by 0.15 % at `vl` and 0.11 % at
`vh`, the carry that stopped the earlier form (doc/notes/102-line-mc-equal-codes). f_max misses
there under mismatch (4.349 GHz against 4.8, nominal 4.954 GHz).

#### Earlier runs

These runs are of the earlier form, which measured the share rule's codes at both taps and
started every seed from the nominal devices' running state with 20 ns to its first code.
Measured with the selected codes (design runs of commit 74a2593, schematic, mismatch seeds
1 to 20, three processes and no other job of this bench on the cores). The nominal tables
come from the nominal part at the same corner, design runs of commits 0ea7bc8 (ff, -40 C)
and ce2e9e6 (ff, 125 C, whose ring deck is unchanged).

| Corner | Codes | f_min (GHz) | f_max (GHz) | Least overlap (steps) | Carry overlap (steps) | Largest step (%) | Carry step (%) | Minutes |
|---|---|---|---|---|---|---|---|---|
| ff, -40 C | 18 | 3.648 | 6.073 | -122.9 | -122.9 | 1.22 | 1.19 | 27.1 |
| ff, 125 C | 33 | 3.607 | 6.827 | -10.1 | -10.1 | 1.13 | 0.81 | 35.7 |
| ss, 125 C | 42 | 2.706 | 4.613 | -110.2 | -110.2 | 1.02 | 0.82 | 49.8 |

At ff, -40 C the bench measured k = 0, 1, 2, 4, 5, 6, 9, 10, 11, 12, 16, 17, 29 to 33 and
62. These results miss their limits:

- **Range.** k = 62 at `vl` runs at 2.992 GHz on average over the seeds with a sample
  sigma of 0.219 GHz (7.3 %), so f_min is 3.648 GHz against 3.2 (worst seed 3.525 GHz);
  f_max holds (6.073 GHz). The spread is common to every code of a seed. With seed 13 at
  `vl`, k = 0, the converter's 13 devices alone give 4.196 GHz and the other 92 alone
  4.835 GHz, against 4.772 nominal and 4.254 with all of them (design runs of the same
  commit), so the converter sets the range under mismatch.
- **Overlap.** At the two major carries the step at one tap falls to 0.05 to 0.11 % in
  some seeds, so the overlap in steps, which divides by the step, scatters widely (k = 30
  to 31: mean 108.9, sigma 77.3, least sample 47.7 steps). Mean less three sigmas is then
  negative (-122.9 steps). Every pair's least sample is 32 steps or more, and the other
  pairs' figures are 28 to 37 steps.
- **Step.** Without mismatch the largest step at a 2 ps step is already 1.04 % (k = 1 to 2
  at `vl`). Under mismatch it is 1.22 %, and at the carries 1.19 % (k = 31 to 32, sample
  sigma 0.21 % against 0.02 to 0.07 % at the measured pairs below k = 17).
- **Selection.** `selection_covers` is 0. A pair left out could reach 1.65 % if it had the
  carries' sigma, so the largest step of every code needs `CODES=all` (about an hour on
  three processes at this corner, not yet run).

At ff, 125 C the nominal steps are more even, so the rule selected 33 codes (0 to 14, 16
to 22, 24 to 26, 28 to 34 and 62), and the run took 35.7 minutes. The range misses there as
well: k = 62 at `vl` has a sample sigma of 0.151 GHz (4.8 %) about 3.154 GHz, so f_min is
3.607 GHz against 3.2 (worst seed 3.509 GHz, nominal 3.135); f_max is 6.827 GHz. The
carries' overlap is again negative by the rule (-10.1 steps at k = 31 to 32, least sample
59.4 steps), and every other pair's figure is 34.7 steps or more. The largest step is 1.13 %
(k = 1 to 2 at `vl`, 1.03 % without mismatch), the carries' 0.81 %, and
`selection_covers` is 0 on the overlap's sigma at the carries.

At ss, 125 C (design run of commit fb7eff6, 42 codes, 49.8 minutes on three processes while a
second run of the bench shared the cores) f_max misses under mismatch: k = 0 at `vh` runs at
4.948 GHz on average with a sample sigma of 0.112 GHz (2.3 %), so the figure is 4.613 GHz
against 4.8, and the worst seed reads 4.777 GHz (nominal 4.940). f_min holds (2.706 GHz). The
carries' overlap is again negative by the rule (-110.2 steps), the largest step 1.02 % and
the carries' 0.82 %. The run at ss, -40 C (same commit) stopped after 50 minutes with "codes
do not step down in frequency at either edge": in one run two neighbouring measured codes
read the same frequency at `vl` (2.98432 GHz), which that form refused. It was seed 18's
carry from k = 30 to 31, which is non-monotonic (doc/notes/102-line-mc-equal-codes).

In the run at ff, -40 C the first code was read again 1 ns after the jump from k = 62
back to 0, and at `vl` the converter had not caught up there (0.39 % with nominal devices, up to 3.1 % in
seed 13), so `first_code_drift_pct` (3.11) shows that jump and not a drift of the run. The
codes measured after the jumps toward slower codes (k = 4, 9, 16, 29, 62) agree with the
nominal table within that table's own 4 ps error (0.3 %), and k = 62 at `vl` within
0.001 %. At ff, 125 C the same re-read moved by up to 0.76 %. The bench took 27 minutes against the aim of 15: 20 ns of each 46 ns
run go to the first code.

### The converter's share

Most of the spread comes from the converter (doc/notes/95). Its amplifier holds `s` at `vc`
with an offset of 11 mV (sigma, ff), from a 16-fin input pair and an 8-fin load that both run
in weak inversion, and at `vl` 1 mV of offset is about 0.56 % of current. The 48-fin NMOS
copy and the 96-fin pass device add their own vt offsets against the cells. The bias diode's
vt does not count, because the regulation loop sets `vbp` for the pass device's current.

A converter with a 192-fin pair, a 64-fin load at 4x Lmin, four times the tail current, a
384-fin pass device and NMOS copy and a window current ratio of 2.43 (doc/notes/98, not in
the netlist) meets both range rows at the end codes. Its runs go through the bench's own
mismatch runs (one code a run, 20 ns to settle, 2 ps step, seeds 1 to 20; design runs,
schematic):

| Corner | Code, tap | Nominal (GHz) | Mean (GHz) | Sample sigma | Worst seed (GHz) | Figure (GHz) | Limit |
|---|---|---|---|---|---|---|---|
| ff, -40 C | 62, `vl` | 2.854 | 2.870 | 2.57 % | 3.089 | 3.092 | at most 3.2 |
| ff, 125 C | 62, `vl` | 2.982 | 2.994 | 1.93 % | 3.149 | 3.167 | at most 3.2 |
| ss, 125 C | 0, `vh` | 4.994 | 5.000 | 0.78 % | 4.924 | 4.883 | at least 4.8 |

It is not taken, because it moves the duty at `ck_out` up by 1.6 to 4.0 % (about 52.8 %
nominal at tt, ss and ff), so duty_high misses at every corner (55.05, 55.50 and 56.71 %).
With the cells' NMOS made 16 % stronger and the ratio widened to about 2.6
(doc/notes/99), the duty holds at ss and ff, but f_min at ff 125 C reads 3.221 GHz by the
rule and the 4 GHz code at ff reaches 62, the last code.
A cell's own starving devices and switches give 1.1 to 1.6 % of current at ff, against 1.9
to 2.3 % from that converter, so gains beyond it need larger cells, which make the line
slower (doc/notes/87).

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
| `benches/review/dr1.sp` | one calibration trial from `hold`, a fast and a slow core |
| `benches/review/dr2.sp` | injection with the reference shifted +-0.4 T_out |

`benches/review/dr2.sp` takes `dr2case` (1 to 4), so you can run its four cases side by
side, each with its own calibration run:

```
for c in 1 2 3 4; do
  python3 scripts/spice.py benches/review/dr2.sp --corner tt --set dr2case=$c --dir build/dr2_$c &
done; wait
```

With `dr2case=0` (the default) it runs the four cases in turn.

## Measured

Line bench, nominal devices, on the cells of doc/notes/63 (input inverter, switches
at the rails, 112-fin starving devices, no fixed load, units of 2 and 3 fins,
converter at 1053 and 7500 ohm); design runs of one process each, four side by side
with three loop runs:

| Corner | f_min (GHz) | f_max (GHz) | Least overlap (steps) | Carry overlap (steps) | Largest step (%) | Carry step (%) | Minutes |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 2.62 | 5.44 | 51 | 83 | 0.76 | 0.41 | 19.7 |
| ss, 125 C | 2.30 | 4.60 | 54 | 97 | 0.71 | 0.39 | 14.2 |
| ff, 125 C | 3.15 | 6.70 | 50 | 87 | 0.87 | 0.45 | 16.5 |
| ff, -40 C | 2.98 | 6.34 | 32 | 66 | 0.97 | 0.56 | 20.5 |

These design runs came before the divider's tc clock change (doc/notes/64); the line
bench of the CI run of commit 76b4d5c, on these netlists, gives the same figures within
0.5 % (f_max 4.59 GHz at ss, 125 C; f_min 3.14 GHz at ff, 125 C).

The ring reaches 4.60 GHz at ss, 125 C, k = 0, `vh`, so range_high misses by 4 %
at nominal devices; f_min at ff, 125 C is 3.15 GHz, inside by 2 %. The window
spans only 1.48 to 1.51 in period (k = 31): the input inverters and the switches'
drop add delay that the current does not scale.

Unit benches at tt, 25 C:

| Bench | Figure |
|---|---|
| `junction.sp` | cell switches 0.57 fF (NMOS drain) and 0.68 fF (PMOS drain), bank bit-4 switch 0.39 fF |
| `injmux.sp` | fb->x 10.39 ps, ref->x 10.40 ps; free cycle 245.57 ps with ref low, 246.48 ps with ref high |
| `outbuf.sp` | duty 49.65 % at 3.2 GHz and 51.41 % at 4.8 GHz (input 47.61 and 48.02 %), delay 32.5 ps rising and 38.9 ps falling, 73 and 110 uW (design run of commit 4ba36de; the buffer of commit 0ea7bc8 read 46.44 and 46.69 %, 41.8 and 38.1 ps) |
| `tfix.sp` | T_fix 50.8 ps at k = 0 and 50.1 ps at k = 62; T_fix/T at `vh` 0.28 and 0.23 |
| `div16_ring.sp` (k = 0, vc = 0.34 V) | ring at 5.08 GHz: no missed injection, one `tc` edge a reference cycle, `sel` falls at most 42.3 ps after the later of the injected `x` fall and the 16th `fb` rise and at least 40.8 ps before `fb` falls (52.8 and 30.2 ps with the divider of commit 1392f7d), and rises at least 53.1 ps after the `fb` fall and 38.8 ps before `ref` (49.6 and 42.2 ps); the deck counts 15 `fb` rises in one cycle with either divider (design runs of commit 836b6d4) |
| `review/dr1.sp` | both cores launch 11.96 ps after ref; `early` 1 at k = 0 and 0 at k = 62 |
| `review/dr2.sp`, case 1 (k = 62, vc = 0.30 V) | no missed injection; a cycle launched after the ring waited is 52.2 ps longer than the ring's own (design note 47) |
