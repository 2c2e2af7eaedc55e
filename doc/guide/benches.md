# Bench decks

Every deck is a plain ngspice deck that includes `header.spice`, `cells.spice` and, where it
needs the levels above the leaf blocks, `levels.spice`. `scripts/spice.py` writes the three
into the deck's run folder (from signoff's own header and netlist under `signoff`, otherwise
from the locked corner table), so that both routes simulate the same corner. It also writes
`drivers.spice`, a copy of `benches/drivers.sp`, which holds the kit inverters that drive
every bench input (`linedrv`, `linebit`, `codeword`, `drvinv`). You run one deck
at one corner with

```
python3 scripts/spice.py benches/unit/v2i.sp --corner ss
```

and it prints the deck's `name = number` figures. Write a stop time as a round number
(`tran 4p 34.6n`): the runner moves every literal stop time that lies on its step's grid a
third of a step later, because a run that stops on the grid can end on a sliver of a step and
abort (doc/notes/02-tran-abort-at-tstop). A stop time that the deck computes (`$&tstop`), or
that a script writes into an included control file, must be kept off the grid by the deck or
by `spice.off_grid`. Source corners are still placed off the grid by hand. The review decks (DR-1, DR-2, DR-3, DR-6)
run at tt in `make test`; the unit decks are design tools and run by hand.
Each deck's purpose and method follow, after the time budget.

## Time budget

`make test` runs `tests/run.py`, which first runs the measurement tests, eight at a time
(they take seconds), and then `signoff run -j 7 signoff/mdll.toml` beside the review decks,
which run one at a time in one more process, DR-1 first. Every bench run holds one simulator
process, so the run holds at most 7 + 1 = 8 on the eight cores. If you change how many
processes a bench starts, change `SIGNOFF_JOBS` in `tests/run.py` to keep the sum at eight.
`signoff` starts the bench runs with the most `minutes` first (loop, line, model, logic), so
the loop's corners, the longest runs, start at once, and the model points are done before the
loop's own fit at the same corner and supply, which then reads their decks from the deck cache.

The model fit's decks are cached by content (`scripts/spice.py`, `build/deckcache`): the key
is the deck's text with every included file replaced by the digest of its own text, comment
lines left out, plus the simulator's set-up. A deck whose key has a passed log is not run
again. The loop bench's fit at its corner and the model bench under `model_filter_cap` (which
changes only the filter capacitor, a value that the fit reads from the netlist) are the
runs that find their decks there. A change to any included netlist, model card or the deck
gives a new key and a fresh run.

The budget is about 570 core-minutes, with `.ci/run` within 70 minutes on eight cores (aim
60, then 30). The table gives each bench's minutes on the committed netlists (534 devices in
the core then; 539 now) in the clean-clone CI run of commit f93b655, with nothing else on the machine: it
took 53 minutes (sign-off's spec check 37.3 and its faults 16.1). The clean-clone CI run of
commit 0792a6e, on the same netlists with three divider devices and two sampler devices more,
took 122 minutes (spec check 85.9, faults 35.8): loop 79.2 (tt), 77.3 (ss) and 85.9 minutes
(ff) with lock runs of 58.5, 55.3 and 64.6, model 13.2 to 17.6 a point, duty 8.4 to 12.2,
jitter 12.8 to 13.7, flow 10.3, caltrial 6.5 and 6.7, line 1.1 to 1.2 (decks from the deck
cache), review decks 17.7 in all; under the faults the duty bench's three corners ran one after
another for about 35 minutes. Every bench run holds one
process, and `signoff run -j 7` with the review decks beside it keeps eight at once, so each
bench runs slower than alone. Each
bench's time-out (`minutes` in `signoff/mdll.toml`) is about three times its figure here.

| Bench | Budget, one core | Measured in the CI run, one process each | Runs in `signoff run` | Core-minutes |
|---|---|---|---|---|
| `loop` | lock run 30, preset 3, fit 9 | at the 2.5 ps step, design runs three at once: preset 7.9 to 8.6, launch run 2.4 to 2.6, lock run 28.8 (ss), 30.7 (tt) and 36.9 (ff), fit from the deck cache; at the earlier 5 ps step 28.5 (tt), 26.5 (ss), 32.3 (ff) in the clean-clone CI run of commit f93b655 | 3 | 87 (budget 130) |
| `model` | 6 a point | 5.6 to 6.2 a point; `model_filter_cap` runs nothing while its row fails without it | 9, and 9 more under the fault | 53 (budget 110) |
| `line` | 20 a corner-temperature | 8.2 to 11.6 (two taps and the window deck in turn, nominal devices) | 6 | 58 |
| `line`, mismatch part | 22 a corner-temperature | not in sign-off: 30.6 (ff 125 C) to 45.9 minutes (ss -40 C) for the end codes and carries of 20 seeds under `signoff sim`, design runs of commit 7e91a56 on a shared machine; the share rule's codes (`make line-mc`) took 27.1 and 35.7 minutes at ff on three processes (commit 74a2593) | 0 | about 230 if it joined |
| `duty` | 5 | 6.4 (tt), 6.2 (ss), 5.6 (ff), code search about 1 | 3, and 3 more under `outbuf_nmos_flavour` | 18, and about 18 under the fault |
| `jitter` | 5 | 5.8 (tt), 5.5 (ss), 6.0 (ff); 4.2 to 4.7 with four processes (release run of commit 18a34c9) | 3 | 17 |
| `logic` | 2 | under 1 | 1, and 1 more under each of `logic_tc_rising_edge` and `logic_trial_unwatched` | about 1 |
| `flow` | 15 | 5.7 on one core (4.4 in the release run of commit 18a34c9, 3.0 alone on three cores) | 1, and 1 more under `flow_io_percent` | about 12 |
| `caltrial` | 5 a corner-temperature | 6.7 and 6.5 in the clean-clone CI run of commit 0792a6e; 5.2 with four processes at once and 7.9 to 8.1 with eight in design runs | 2 (ss at both temperature ends) | about 16 |
| review decks | 6 each | DR-1 2.3, DR-2 1.5, 1.4, 1.2 and 1.2, DR-3 3.0, DR-6 0.4, one at a time beside sign-off | 7 runs in `tests/run.py` | 11 (budget 45) |

The benches in sign-off use about 240 core-minutes. The loop corners are the longest runs, so
the spec check ends with the ff corner, and the review decks' process stands idle after its
11 minutes. The faults then take 16 minutes, most of it the duty bench at three corners under
`outbuf_nmos_flavour` and the flow under `flow_io_percent`. The line's mismatch part does not
run in sign-off: at about 230 core-minutes for six corner-temperatures it would take each line
run to 43 to 53 minutes, so it stays a make target until its runs are shorter
(doc/guide/ring.md, Mismatch). The lock run's cost is the BSIM-CMG evaluation, about 3,500 Newton iterations a running
reference cycle at the earlier 5 ps step and about 1.34 times that at the 2.5 ps step it now takes; `doc/guide/loopbench.md` gives the
attempts at a shorter run.

The `minutes` of each bench in `signoff/mdll.toml` is a time-out at about three times its
minutes alone, so that a loaded machine does not fail a run that would finish.


## `benches/caltrial.py`

The calibration's window trial at `vh` and k = 0, on the whole transistor core with a 300 MHz
reference (the top of the range). Sign-off runs it at ss at both temperature ends (row
`cal_vh_trial`), where the ring at `vh` is within about 2 % of 4.8 GHz; `signoff sim
signoff/mdll.toml caltrial --corner tt,ff --at temp=-40,125` runs the other corners. The reference reaches `ref` through 50 ohm and a clock-buffer pair, and the
logic's outputs through one kit inverter each. The deck parks the ring with `vc` preset to
`vl`, where the trial at `vl` leaves it, then replays the logic's window trial: `vh` from the
trial's first falling edge, `hold` released on the falling edge of cycle `WINDOW_PARK` (read
from `rtl/mdll_ctrl.sv`), the launch one cycle later. The converter starts from 0 V under
`uic`, so the launch comes at least 45 ns after the start. It reads `early` just before the
rise at which the logic's first synchroniser flop takes it (cycle `WINDOW_PARK` + 3) and prints
`vh_trial_fast` (1: k = 0 accepted), how far the ring's 16th rise after the launch comes ahead
of the sampling edge, the ring's frequency over those rises, `tc`'s toggle against the sampling
edge and how far `vc` was short of the simulated `vh` tap at the launch.

## `benches/review/dr1.sp`

DR-1 deck: one calibration trial from `hold` on two whole cores, a fast one at k = 0 and
a slow one at k = 62, with `vc` preset to `vm` and the pump disabled. Both converters start
from zero under `uic` (the operating point does not converge on the whole cores, see
doc/notes/80), `hold` is released at 28.5 ns once they have started, and the `ref` edge at
30 ns launches both rings. The launch is right when `x` falls 0 to 20 ps after that edge in
both cores (`dr1_launch_ok` = 1). `early` is read at 34.4 ns: `dr1_early_fast` must be 1 and
`dr1_early_slow` 0. The deck runs with a 4 ps step. At tt it read launch delays of 8.67 and
8.66 ps against 8.50 and 8.48 ps with a 2 ps step (the clean-clone CI run of commit f35be9f),
with the same flags, and took 4.3 minutes of one core on a loaded machine against 12.5.

## `benches/review/dr2.sp`

DR-2 deck: ring, mux and divider with the reference shifted +-0.4 T_out.
dr2case selects one case (1 f32_early, 2 f32_late, 3 f48_early, 4 f48_late), each with its own calibration run, so the four can run side by side; 0 runs all four in turn.
A case's calibration runs from the launch through the ring's own 16 cycles, and sets the
reference period to them; the case then runs three reference periods with the shift from
the second edge on, so the shifted injection and the one after it are judged. The step is
at most 2 ps. In design runs at tt, f48_early read 9.07 ps with a 1 ps step and the shift
from the third of five edges, and 9.10 ps with a 2 ps step and four edges, so the step
costs about 0.05 ps. With the shift from the second edge, right after the launch, it reads
11.15 ps: the ring still carries the launch cycle (note 63), so this form judges the
harder case. A case took 2.5 (f48_late), 3.25 (f48_early), 3.6 (f32_early) and 4.0 minutes (f32_late) of
one core in design runs at tt on a loaded machine.

## `benches/review/dr3.sp`

DR-3 lock detector trip versus code.
The review's DR-3 test: lock_err must trip at |e| = T_out/4 within 15 %, on both sides, at k = 0, 31 and 62. For each k a first run measures T_out on the free-running ring (injmux with sel low, two csinv, two capbanks) on its own converter at vm, and the ring's average vbp and vbn over the same 6 periods. The replica's filter capacitors start at that loaded average, because their 15 ns time constant is longer than the run, and the ring keeps running so that the lines stay loaded. A second run drives the detector from mdll_pfd (sel and en high) with 18 comparisons, one every 0.4 ns: fb leads ref by 0.80 to 1.20 of T_out/4 in steps of 0.05 (ring early, dn first), then trails it by the same (ring late, up first). lock_err is read 0.35 ns after each comparison. The trip is placed midway between the last clear and the first error, so its resolution is 0.025 of T_out/4 (printed as dr3_trip_res). A side with no error, no clear comparison, or an error below a clear one prints 9. Prints dr3_tout_ps_kK, dr3_vbp_mv_kK, dr3_vbn_mv_kK, and dr3_trip_pos_kK, dr3_trip_neg_kK: the trip over T_out/4 (pass 0.85..1.15). It runs at tt and ff.

## `benches/review/dr6.sp`

DR-6 dead control voltage: ring and pump at vc = 0.
DR-6 (design review of the plan): a dead control voltage. With vc forced to 0 V the converter's floor must keep the ring running and the pump's up current alive, so that the loop can pull vc back. Code k = 31 (A = 16, B = 15). Prints the ring's frequency and the swing of fb after 20 ns, and the pump's up current into vc.

## `benches/unit/carry_mc.py`

The banks' major carries under mismatch: the ring of the line bench's mismatch deck
(`benches/line_mc.sp`) at k = 30, 31 and 32 (`--codes`), at `vl`, `vh` or both (`--taps`),
over seeds 1 to 20. Each device of the group you choose (`--group switches`, `caps`, `banks`,
`cells`, which is the two cells and the mux, or `ring`, which is those and both banks) gets the same `delvtrand` as in the
line bench for the same seed, and every other device stays nominal. The converter and
ladder are nominal, so one run with 20 ns to the first code finds the nominal running state,
and all the seeds then run in one ngspice process from that state with 1.5 ns to the first
code. `--sw`, `--cap-a` and `--cap-b` set the bank instances' sizes, and `--flavour` puts the
switches in another vt flavour in the run folder's copy of the netlist, so the netlist
itself is not changed. The slots come from the nominal table that you give (`--nominal`), with 50 % to
spare. It prints, for each tap, the carry steps' nominal value, mean, sample sigma and
extremes in % of the period and, with both taps, the carry overlap and largest carry step by
the mismatch rule. With `--seeds 0` it runs the nominal devices only, for an end code's
frequency. A run that stops on "timestep too small" is run again by hand with `--tstep 1.9p`.
About 6.5 minutes of one core a tap at ff -40 C:

```
python3 benches/unit/carry_mc.py --corner ff --temp -40 --nominal build/line_ff-40/line_table.csv --group switches --taps 0 --out build/carry_ff-40_switches
```

The measurement's tests are in `tests/test_carry_mc.py` (doc/notes/103).

## `benches/unit/cmp.sp`

mdll_cmp unit bench: trip points, hysteresis, offset, delay, current, gate leakage.
inn at the common mode vcm (0.20, 0.33, 0.48 V: the comparator taps' range over corners and the middle), inp ramped up then down through vcm +- 40 mV at 0.1 mV/ns (a DC sweep can land on the latch's unstable balance and show no hysteresis, so the trips come from a slow transient); a trip is inp where out crosses vdd/2 (the 1-2 ns delay moves it by 0.2 mV at most). Delay: inp steps from 30 mV below to 10 mV beyond the trip (20 ps edge), time to out at vdd/2. Run at tt, ss, ff: python3 scripts/spice.py benches/unit/cmp.sp --corner C

## `benches/unit/cmp_mc.sp`

mdll_cmp mismatch bench: input offset and hysteresis over 20 seeds.
Each device gets delvtrand drawn from a normal law of sigma 20 mV/sqrt(nfin), one draw per device in a fixed order, seeds 1 to 20. For each seed and each common mode (0.20, 0.33, 0.48 V) inp is ramped through inn +- 40 mV at 0.1 mV/ns, up then down; offset = mean of the two trips - inn. Prints per common mode the mean and sample sigma of the offset, the worst sample, the mismatch figure max(|worst|, |mean| + 3 sigma) and the least hysteresis. Each comparator tap lies 0.05 vdd (33 mV at 0.665 V) outside its preset tap, which must hold 3 sigma of offset plus the hysteresis.

## `benches/unit/cp_dc.sp`

mdll_cp unit bench: up and down source currents over the window.
The converter sets ib from the same vc. Each source is steered into vc in turn (up with upb low, then down with dn high) while vc is swept from 0.25 to 0.70 vdd; the other source runs into the dump node, as in use. Prints both currents and their mismatch 200 (up - dn)/(up + dn) at each window tap, and the extremes of the mismatch over vl..vh and over vlc..vhc.

## `benches/unit/div16_ring.sp`

div16 unit check: the ring closed by `mdll_div16`, from `hold`, then injected every
reference cycle (k = 0, `vc` = 0.34 V unless set). A calibration run with a reference
period 30 % long sets the period to the ring's own 16 cycles after the launch; the check
run then injects at every edge. It prints, for `hold`, the least `sel`, the largest `tc`
and the count (every qb high); for each reference cycle the `fb` rises, the `tc` edges and
their delay after the 16th rise (counted from two ring periods after each injection, since
`tc` ripples through five stages), when `sel` rises after the `fb` fall and before `ref`,
when it falls after the later of the injected `x` fall and the 16th rise and before `fb`
falls, and the injected cycles' deviation from the median cycle. It integrates with Gear
(doc/notes/76).

## `benches/unit/div16_late.py`

The divider's select against a late ring: the ring at code 2 (`vc` 0.33 V unless set),
the divider, the enabled detector and the output buffer, at a corner and wire load that
you choose (`--corner ss --cwire 0.30e-15`). A calibration run measures the time from an
injected edge to the ring's 16th rise, and the late run then places each reference edge
that much less the lateness asked for (`--late 0,20,30,40,50,60`, in ps). For each edge
it prints the 16th rise against `ref`, the falls of `x`, `sel` and `fb`, and the delay
from the fall of `fb` to the rise of `x`, which grows once `sel` falls after `fb`. It
prints `late_limit_ps`, the largest lateness before that delay exceeds the on-time
edge's by 3 ps. The measurement's tests are in `tests/test_div16_late.py` (doc/notes/100).

## `benches/unit/div16_speed.sp`

div16 unit check: counting at speed from a ring cell's output (`tck`, 250 ps unless set).
`ck` comes from a cell loaded by bank B at code 15 with the bias at `vm`, so it has the
ring's slow edges, and `x` is !`ck` from a buffer of its own. The converter starts from
zero, so `hold` is released 27 ns into the run (`tst`) and the deck counts 40 cycles after
that. It prints the `ck` rises, `tc` edges and `sel` rises after the release, and, from
the launch (the `ck` rise just before the first `sel` fall after the release, which the
divider counts as the first), the `tc` delay after the 16th rise,
the `sel` fall after it, the `sel` rise after the `fb` fall before it, and the least `tc`
level over the next 16 cycles (its dynamic node floats).
You run the range's ends as `--corner ss --set tck=208p` and `--corner ff --set tck=312p`.

## `benches/unit/cp_limits.sp`

cp_limits: detector and pump at the edges of their use, charge per reference cycle: with
`ib` off, at the converter's floor with `vc` near 0, and with `en` low while edges arrive.

## `benches/unit/injmux.sp`

mdll_injmux unit bench: path delays and the fb path against the level of ref.
Part 1 drives a lone mux from two alike buffers at 1 GHz and reads the fb and ref falling
delays into `x`. Part 2 runs the ring through the mux at code 40 on its own converter, with
ref held low, then high from 38 to 48 ns, then low. It prints the mean of sixteen free
cycles with ref high less that of sixteen before and sixteen after (`mux_cycle_diff_ps`).
Both parts start from zero under `uic`, and the converter needs about 27 ns at ss, -40 C,
so nothing is read before 30 ns. About 1.3 minutes of one core.

## `benches/unit/latch.sp`

mdll_latch unit bench: write, hold, output levels and clock to q. The latch drives the MSB
switches of a bank, and its d, sel and selb come through inverter pairs. It prints the
d-to-q delays while `sel` is high, the lowest high and highest low levels of q and qb while
`sel` is low and d moves (as fractions of vdd, with `latch_hold_ok` = 1 when both are
within 10 % of their rails), and the sel-to-q delays. At tt: d to q 32.8 and 37.1 ps,
sel to q 25.2 and 28.8 ps (rise, fall; design run of commit d1b1e70, schematic).

## `benches/unit/tfix.sp`

T_fix deck: ring period against converter current at codes 0 and 62, with the divider
parked and the detector disabled as loads.

## `benches/unit/tfix_fast.sp`

The T_fix deck with a second ring beside the product's, on copies of the mux (stacks at
16 fins) and of the cells (input inverter slvt at 12 + 12 fins), each ring on its own
converter and loads. It prints the same fit for both (the copy's figures start with
`fast_`) and the duty at `fb` at `vl` and `vh` (`duty_fb_pct_K0` and `_K4`, K the code).
It is a design deck for doc/notes/162 and takes about 5 minutes.

## `benches/unit/lockdet.sp`

mdll_lockdet unit bench: lock_err trip and false trips with ideal up/dn pulses, k = 0, 31, 62.
The method of benches/review/dr3.sp with ideal pulses in place of the detector and a wider sweep: up and dn rise |e| apart and both fall 50 ps after the second rose, as at the detector's reset, with |e| from 0.05 to 1.30 of T_out/4 in steps of 0.05 on each side (52 comparisons in one run a code). Prints ld_trip_pos_kK and ld_trip_neg_kK (the trip over T_out/4, resolution 0.025) and ld_false_pos_kK, ld_false_neg_kK: the comparisons below the trip that raised lock_err, which must be 0.
With the code bits driven through `codeword`, it read trips of 0.975 to 1.075 of T_out/4 and
no false trip at k = 0, 31 and 62 (schematic, tt, design run of commit 1567276).

## `benches/unit/lockdet_early.sp`

mdll_lockdet unit bench: the early sampler (`sel`·`fbi` sampled on the rising edge of ref).
ref 250 MHz (20 ps edges). `fbi` rises 100 ps before the 2nd ref edge, falls 30 ps before the
3rd, rises 30 ps after the 4th; `sel` is high until 15 ns, so the 5th edge (17 ns) sees `fbi`
high with `sel` low. early is read 1 ns after the 2nd, 3rd and 4th edges, just before the 5th
and 1.5 ns after it, and must read 1, 0, 0, 0, 0. Prints ld_early_ok = 1 when all five reads
are right, and the clock-to-output delay.

## `benches/unit/cf.sp`

A candidate loop filter, the complementary MOS capacitor `mdll_cf` (defined in the deck, not
in the netlist), alone with `vc` from its own source. An .op at `vl`, `vm` and `vh` (0.35,
0.475 and 0.60 vdd, the ladder's ratios) gives the gate current (`cf_gate_na_vl`, positive
out of `vc`), and an .ac point at 1 MHz at each level and at every 25 mV from 0 V to vdd
gives C (`cf_c_pf_vl`, and pairs of `cf_sweep_vc_v` and `cf_sweep_c_pf`). `cf_flatness` is
the largest C over the least from `vl` to `vh`. It takes about a second.

## `benches/unit/moscap.sp`

moscap: gate capacitance of the loop filter's MOS capacitor unit over the window.
One NMOS slvt unit (16 fins, 20 nm, gate on its own source, source, drain and body on `vss`) at each of `vl`, `vm` and `vh` (0.35, 0.475 and 0.60 vdd), with a PMOS slvt unit to `vdd` beside each for the complementary form. An .op gives each unit's gate current, and an .ac point at 1 MHz gives its capacitance from the source's reactive current. `scripts/area.py` runs it at tt and counts C_f at the least NMOS capacitance over the window (doc/notes/130). It takes under a second.

## `benches/unit/openloop_pden.sp`

Open-loop core with pd_en: the 16 output cycles of a reference cycle.
The whole mdll_core with the loop open: vc held by a source at vcl, the code (default 28) and the logic levels through the loop bench's output stages, ref through its clock buffers. hold is released at 7.5 ns, in a low phase of ref, so the edge at 9 ns launches the ring as the logic does, and pd_en rises at 19 ns while sel is low (pden=0 keeps it low). The lock detector's replica filter starts at vbpi and vbni, near the running ring's average bias, since its 15 ns time constant would otherwise still drift in the judged cycles. The deck reads the output edges of the 9th and 10th reference cycles from the first ck_out rise after each ref rise, and fails if a cycle holds a missing or extra edge. Prints ol_cycle_ps_1 .. ol_cycle_ps_16 of the last cycle, ol_spread_ps (largest less smallest, aim 1 ps), ol_settle_ps (largest change from the cycle before), ol_free_mean_ps (cycles 3 to 15), ol_spur_dbc (the f_ref sideband of the 16 edges' phase against their mean period, as the loop bench computes it), and the mean and peak-to-peak of vbp and vbn over the cycle. vcl must be the 4 GHz point of the code at that corner, found with pden=0 at two levels: the first cycle takes up the free cycles' error, and a ring late by more than a few ps stalls at the injection. About 3.5 minutes of one core. For example, at tt:

```
python3 scripts/spice.py benches/unit/openloop_pden.sp --set vcl=0.3417 --set pden=1 --set vbpi=0.301 --set vbni=0.359
```

## `benches/unit/pfd_cp.sp`

pfd_cp: detector and pump into a held vc, charge per reference cycle against phase offset.
vc is held by a source at a window tap and the converter at the same vc sets ib. ref 250 MHz and fb 4 GHz reach the detector through clock buffers; the fb edge at ref + e is the one that sel selects (sel rises before it and falls 60 ps after the later edge). e > 0: the ring is late, so up must win. The figure is the charge into vc over one reference period after two settling periods, at e = -20, -5, 0, +5, +20 ps: icp_up from e = +5..+20, icp_dn from -20..-5, pfd_skew_ps the e at zero charge (from q at 0 and the mean slope). leak_na: DC current into vc with en low (positive charges vc up).

## `benches/unit/pfd_paths.sp`

pfd_paths: detector input paths against the mux, sharp ref and slow fb.
ref comes from a clock buffer (sharp edge); fb from a ring cell biased at vm and loaded by a bank at k = 31 (the ring's slow edge). Two copies of the mux, each loaded by cell 1 and bank A, give x as it falls when ref is injected (sel high) and when fb passes (sel low). The detector should see each input as x does: the figure is the gated edge's delay after x's fall, ref path less fb path (rg and fg are the detector's gated edges).
`pfd_path_skew_ps` must lie within +-0.5 ps. The flip-flops' outputs are dynamic while
their clocks are low, so the deck starts them reset and shunts every node by 10 Gohm.

## `benches/unit/pfd_ring.sp`

pfd_ring: the pfd_paths deck with fb from a free ring at code 40 (its own mux, two cells,
both banks at 20) in place of the lone cell, so the detector sees the ring's own edge. You
set `vc` as a fraction of vdd with `--set vcf=...` for a ring cycle near 250 ps (0.56 at
tt); the deck fails without it. The ring and both paths are read after 3 ns, and the deck
prints the ring's cycle, the fb edge (20 to 80 %), the gated edges after `x` and the path
skew. About 1.4 minutes of one core.

## `benches/unit/v2i.sp`

mdll_v2i unit bench: converter currents, slope and floor over the window.
vc swept 0 to 0.75 vdd (DC). The cell copies are a 48-fin starving PMOS and NMOS of the ring's kind with their drains held at vdd/2, where a cell crosses; ib sinks into a pump-like diode. Prints, at each tap (fraction of vdd) the cell current and di/dvc, the slope's spread over vl..vh and vlc..vhc, the current ratio vh/vl, the floor at vc = 0, the regulation error s - vc and the pass device's drain voltage at vhc.

## `benches/unit/v2i_step.sp`

mdll_v2i step bench: settling after a step of vc from vl to vh and back.
Loads: one cell's starving PMOS (48 fins) and two more on vbp, drains at vdd/2; ib into a pump-like diode. Prints the time after each 20 ps step until the cell current stays within 2 uA of its final value.

## `benches/unit/v2i_mc.sp`

mdll_v2i mismatch bench: spread of the cells' current over 20 seeds.
`vc` is held at `tap` (a fraction of vdd, 0.35 for `vl` unless you set it), and two cells' starving PMOS and NMOS (88 fins) sit behind their rail switches with the drains at vdd/2, where a cell crosses. Every device of the converter and of the two cells gets `delvtrand` from a normal law of 20 mV/sqrt(nfin), with nfin read from the instance, seeds 1 to 20; `group` 1 draws only the converter's devices and 2 only the cells'. Each seed runs 90 ns from zero, because at ff -40 C the operating point fails with some seeds, and the nominal run must drift less than 0.05 % over its last 15 ns. The figure is the harmonic mean of the four starving currents against nominal devices, which the current-scaled part of the period follows. Prints the sample sigma, mean -/+ 3 sigma and the worst seeds in % of nominal, and the sample sigma of the regulation error s - vc. The draw order is the deck's own, so its seeds are not the line bench's seeds. About 1.5 minutes of one core:

```
python3 scripts/spice.py benches/unit/v2i_mc.sp --corner ff --temp 125 --set tap=0.35 --set group=1
```

## `benches/unit/vbias_peak.sp`

Bias peaking: vc to vbp and vbn through the converter with the core's loads.
An .ac analysis of mdll_core with the ring parked by hold (ref low), the pump off and vc at vm with a unit AC drive, so the converter sees the ring's cells, the pump's mirror and the lock detector as in the loop. Prints the low-frequency gain (1 MHz) of vc to vbp and vc to vbn, their largest rise over it from 150 to 350 MHz (vbp_peak_db, vbn_peak_db, limit 1 dB) and over the whole sweep to 3 GHz. The parameter cdec puts an undamped capacitor on each line: 0.5 pF reads about 6 dB of peaking, which shows that the deck sees it. At ff ngspice finds no operating point for the parked core (gmin and source stepping both fail), so the figure stands at tt only.

## `benches/unit/vc_leak.sp`

vc_leak: net leakage on vc with the loop idle, every block on vc.
vc held by a source at each window tap in turn (each operating point starts from the last); the pump idle (up and dn low, as with pd_en low), the presets off (pre1 = pre0 = 0). Each block's vc pin is fed through its own 0 V source, so the bench prints each one's share (positive: current into the block, out of C_f) and the net.

## `benches/unit/vref.sp`

mdll_vref unit bench: ladder taps and presets.
Each preset state starts from zero under `uic` with `vc` at the far end of the window, and
`vc` is driven through its transmission gate into 1.6 pF for 150 ns. The deck prints the
taps as fractions of vdd (at the end of the `vm` preset), each preset's error at the end,
and the time `vc` takes to come within 1 mV of its tap. The operating point is not used
because it ends in NaN at -40 C (doc/notes/90-crossing-vref).

## `benches/behav/loop_behav.sp`

* Behavioural MDLL loop: the first closing of the loop, kept as the reference.
that the transistor deck was built against (see doc/notes). The ring, the converter and the ladder are the transistor blocks; the divider with its select, the detector, the pump and the early sampler are XSPICE gates and a B-source here, each to be swapped for its transistor block in turn. No row uses this deck.

`benches/behav/swap.py OUT.sp [--stop NS] BLOCK ...` writes this deck with the named blocks
(any of div16, pfd, cp, lockdet) swapped for their transistor blocks. With no block the deck is
wholly behavioural around the transistor ring, converter and ladder; with all four, only the
reference and the logic's stand-in sources are not transistors. `--stop` shortens the run and
its last-64-cycle window.
