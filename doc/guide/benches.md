# Bench decks

Every deck is a plain ngspice deck that includes `header.spice`, `cells.spice` and, where it
needs the levels above the leaf blocks, `levels.spice`. `scripts/spice.py` writes the three
into the deck's run folder (from signoff's own header and netlist under `signoff`, otherwise
from the locked corner table), so that both routes simulate the same corner. You run one deck
at one corner with

```
python3 scripts/spice.py benches/unit/v2i.sp --corner ss
```

and it prints the deck's `name = number` figures. The review decks (DR-1, DR-2, DR-3, DR-6)
run at tt in `make test`; the unit decks are design tools and run by hand.
Each deck's purpose and method follow, after the time budget.

## Time budget

`make test` runs `tests/run.py`, which starts `signoff run -j 3 signoff/mdll.toml`, the
measurement tests and the review decks side by side. Every bench run that signoff starts holds
at most two ngspice processes at once: the loop bench runs its first two preset decks together
and then its lock run beside its model fit, the line and model benches run two decks at a time,
and the logic bench runs one Icarus process. So `-j 3` holds signoff to six simulator processes,
and the review decks run two at a time beside it, which keeps the whole run to eight on the
eight cores. If you change how many processes a bench starts, change `SIGNOFF_JOBS` or
`REVIEW_JOBS` in `tests/run.py` to keep that sum at eight. The loop bench is listed first in
`signoff/mdll.toml` because its corners are the longest runs and must start first.

The budget is 380 core-minutes, with `.ci/run` within 60 minutes on eight cores (aim 45). The
table gives each bench's minutes alone, measured on the netlists of this branch at tt, and
what its runs in `signoff run` cost.

| Bench | Budget, one core alone | Measured alone at tt | Runs in `signoff run` | Core-minutes, measured | In CI |
|---|---|---|---|---|---|
| `loop` | lock run 22, preset 3, fit 9 | lock run 74.5, preset 9.7, fit 10.5 (beside the lock run) | 3 | about 300 (budget 100) | not yet measured |
| `model` | 6 a point | not measured on this branch | 9, and 9 more under `model_filter_cap` | not measured (budget 110) | not yet measured |
| `line` | 10 a corner-temperature | 28.5 with one process | 6 | about 170 (budget 60) | not yet measured |
| `logic` | 2 | 0.6 | 1, and 1 more under `logic_tc_rising_edge` | about 1 | not yet measured |
| review decks | 6 each | DR-1 12.3, DR-3 24.3, DR-6 0.65, DR-2 case 1 16.8 (cases 2 to 4 not measured) | 7 runs in `tests/run.py` | about 54 for the four measured, and the other three DR-2 cases besides (budget 45) | not yet measured |
| `duty`, `jitter`, `flow` | 5, 5, 15 | not built | 3, 3, and 1 more under the flow's fault | budget 60 | |

These minutes come from design runs on this branch's blocks (schematic, about 700 devices in
the core) with seven other ngspice processes on the eight cores, so each iteration took about
twice as long as in the review's count. Measured this way, the benches that exist already use
more than the 380 core-minutes, so no room is left for the duty, jitter and flow benches and
the line's mismatch seeds until the lean blocks bring the loop, line and review decks to their
budget. At the budget, the duty, jitter and flow benches have 60 core-minutes of the 380, and
the mismatch seeds must fit in the line's 60.

The `minutes` of each bench in `signoff/mdll.toml` is a time-out at about three times its
minutes alone, so that a loaded machine does not fail a run that would finish.


## `benches/dr2.sp`

DR-2 deck: ring, mux and divider with the reference shifted +-0.4 T_out.
dr2case selects one case (1 f32_early, 2 f32_late, 3 f48_early, 4 f48_late), each with its own calibration run, so the four can run side by side; 0 runs all four in turn.

## `benches/dr3.sp`

DR-3 lock detector trip versus code.
The review's DR-3 test: lock_err must trip at |e| = T_out/4 within 15 %, on both sides, at k = 0, 31 and 62. For each k the deck measures T_out on a free-running ring (injmux with sel low, two csinv, two capbanks, v2i at vc at vm), then drives the detector from mdll_pfd (sel and en high): ref rises at t0 = 0.9 ns, fb at t0 + e (ideal edges, 20 ps); the pfd's up and dn rise in that order and reset together after its reset delay (about 35 ps after the second rose, at tt). e > 0: ring late (up first), e < 0: ring early (dn first). Each trial is one transient: a comparison at e = 0 (0.15 ns) clears lock_err, then the test comparison; lock_err is read after it. A sweep from -0.4 T to +0.4 T in steps of 0.05 T finds each side's change, and bisection sets it to 0.1 % of T. Prints dr3_tout_ps_kK and dr3_trip_pos_kK, dr3_trip_neg_kK: the trip error over T/4 (pass 0.85..1.15).

## `benches/dr6.sp`

DR-6 dead control voltage: ring and pump at vc = 0.
DR-6 (design review of the plan): a dead control voltage. With vc forced to 0 V the converter's floor must keep the ring running and the pump's up current alive, so that the loop can pull vc back. Code k = 31 (A = 16, B = 15). Prints the ring's frequency and the swing of fb after 20 ns, and the pump's up current into vc.

## `benches/unit/cmp.sp`

mdll_cmp unit bench: trip points, hysteresis, offset, delay, current, gate leakage.
inn at the common mode vcm (0.20, 0.33, 0.48 V: the comparator taps' range over corners and the middle), inp ramped up then down through vcm +- 40 mV at 0.1 mV/ns (a DC sweep can land on the latch's unstable balance and show no hysteresis, so the trips come from a slow transient); a trip is inp where out crosses vdd/2 (the 1-2 ns delay moves it by 0.2 mV at most). Delay: inp steps from 30 mV below to 10 mV beyond the trip (20 ps edge), time to out at vdd/2. Run at tt, ss, ff: python3 scripts/spice.py benches/unit/cmp.sp --corner C

## `benches/unit/cmp_mc.sp`

mdll_cmp mismatch bench: input offset and hysteresis over 20 seeds.
Each device gets delvtrand drawn from a normal law of sigma 20 mV/sqrt(nfin), one draw per device in a fixed order, seeds 1 to 20. For each seed and each common mode (0.20, 0.33, 0.48 V) inp is ramped through inn +- 40 mV at 0.1 mV/ns, up then down; offset = mean of the two trips - inn. Prints per common mode the mean and sample sigma of the offset, the worst sample, the mismatch figure max(|worst|, |mean| + 3 sigma) and the least hysteresis. Each comparator tap lies 0.05 vdd (33 mV at 0.665 V) outside its preset tap, which must hold 3 sigma of offset plus the hysteresis.

## `benches/unit/cp_dc.sp`

mdll_cp unit bench: up and down source currents over the window.
The converter sets ib from the same vc. Each source is steered into vc in turn (up with upb low, then down with dn high) while vc is swept from 0.25 to 0.70 vdd; the other source runs into the dump node, as in use. Prints both currents and their mismatch 200 (up - dn)/(up + dn) at each window tap, and the extremes of the mismatch over vl..vh and over vlc..vhc.

## `benches/unit/lockdet.sp`

mdll_lockdet unit bench: lock_err trip with ideal up/dn pulses, k = 0, 31, 62.
The DR-3 measurement (benches/dr3.sp drives the detector from mdll_pfd) with ideal pulses in place of the pfd: lock_err must trip at |e| = T_out/4 within 15 %, on both sides, at k = 0, 31 and 62. For each k the deck measures T_out on a free-running ring (injmux with sel low, two csinv, two capbanks, v2i at vc at vm), then drives up and dn as the pfd does: the first rises at t0, the second at t0 + |e|, both fall 20 ps after the second rose. e > 0: up first (ring late), e < 0: dn first. Each trial is one transient: a pair at e = 0 clears lock_err, then the test pair; lock_err is read after it. A sweep from -0.4 T to +0.4 T in steps of 0.05 T finds each side's change, and bisection sets it to 0.1 % of T. Prints ld_trip_pos_kK and ld_trip_neg_kK: the trip error over T/4 (pass 0.85..1.15).

## `benches/unit/lockdet_early.sp`

mdll_lockdet unit bench: the early sampler (tc sampled on the rising edge of ref).
ref 250 MHz (20 ps edges). tc rises 100 ps before the 2nd ref edge, falls 30 ps before the 3rd, rises 30 ps after the 4th; early is read 1 ns after the 2nd, 3rd and 4th edges and just before the 5th, and must equal tc as it stood at the last edge (held between edges: 1, 0, 0, 0). Prints ld_early_ok = 1 when all four reads are right, and the clock-to-output delay.

## `benches/unit/pfd_cp.sp`

pfd_cp: detector and pump into a held vc, charge per reference cycle against phase offset.
vc is held by a source at a window tap and the converter at the same vc sets ib. ref 250 MHz and fb 4 GHz reach the detector through clock buffers; the fb edge at ref + e is the one that sel selects (sel rises before it and falls 60 ps after the later edge). e > 0: the ring is late, so up must win. The figure is the charge into vc over one reference period after two settling periods, at e = -20, -5, 0, +5, +20 ps: icp_up from e = +5..+20, icp_dn from -20..-5, pfd_skew_ps the e at zero charge (from q at 0 and the mean slope). leak_na: DC current into vc with en low (positive charges vc up).

## `benches/unit/pfd_paths.sp`

pfd_paths: detector input paths against the mux, sharp ref and slow fb.
ref comes from a clock buffer (sharp edge); fb from a ring cell biased at vm and loaded by a bank at k = 31 (the ring's slow edge). Two copies of the mux, each loaded by cell 1 and bank A, give x as it falls when ref is injected (sel high) and when fb passes (sel low). The detector should see each input as x does: the figure is the gated edge's delay after x's fall, ref path less fb path (rg and fg are the detector's gated edges).

## `benches/unit/v2i.sp`

mdll_v2i unit bench: converter currents, slope and floor over the window.
vc swept 0 to 0.75 vdd (DC). The cell copies are a 48-fin starving PMOS and NMOS of the ring's kind with their drains held at vdd/2, where a cell crosses; ib sinks into a pump-like diode. Prints, at each tap (fraction of vdd) the cell current and di/dvc, the slope's spread over vl..vh and vlc..vhc, the current ratio vh/vl, the floor at vc = 0, the regulation error s - vc and the pass device's drain voltage at vhc.

## `benches/unit/v2i_step.sp`

mdll_v2i step bench: settling after a step of vc from vl to vh and back.
Loads: one cell's starving PMOS (48 fins) and two more on vbp, drains at vdd/2; ib into a pump-like diode. Prints the time after each 20 ps step until the cell current stays within 2 uA of its final value.

## `benches/unit/vc_leak.sp`

vc_leak: net leakage on vc with the loop idle, every block on vc.
vc held by a source at each window tap in turn (each operating point starts from the last); the pump idle (up and dn low, as with pd_en low), the presets off (pre1 = pre0 = 0). Each block's vc pin is fed through its own 0 V source, so the bench prints each one's share (positive: current into the block, out of C_f) and the net.

## `benches/unit/vref.sp`

mdll_vref unit bench: ladder taps and presets.
Taps at the operating point (vc preset to vm), as fractions of vdd; then vc driven by each preset state through its transmission gate into 1.6 pF (operating point).

## `benches/behav/loop_behav.sp`

* Behavioural MDLL loop: the first closing of the loop, kept as the reference.
that the transistor deck was built against (see doc/notes). The ring, the converter and the ladder are the transistor blocks; the divider with its select, the detector, the pump and the early sampler are XSPICE gates and a B-source here, each to be swapped for its transistor block in turn. No row uses this deck.

`benches/behav/swap.py OUT.sp [--stop NS] BLOCK ...` writes this deck with the named blocks
(any of div16, pfd, cp, lockdet) swapped for their transistor blocks. With no block the deck is
wholly behavioural around the transistor ring, converter and ladder; with all four, only the
reference and the logic's stand-in sources are not transistors. `--stop` shortens the run and
its last-64-cycle window.
