# Loop bench

The loop bench runs the whole MDLL as transistors at one corner, with the logic
(`rtl/mdll_ctrl.sv`) beside it in ngspice's `d_cosim` under Icarus. It starts the loop from a
preset line code, at the control voltage of its own balance point, lets the error settle,
reads the spur on 16 settled reference cycles, and then, in the same run, applies a reference
phase step, a reference period step and a one-LSB code step written through the register port.
Lock is judged from the settling point to the end of the run, through the three steps. You run
it with

```
python3 benches/loop.py --corner tt            # or: signoff sim signoff/mdll.toml loop --corner tt
```

and it prints the rows `locked`, `spur_dbc`, `power_mw` and `model_err_pct` with the figures
behind them, and draws the lock transient to `loop_<corner>_<temp>.png` in its run folder. It
holds one ngspice process at a time: the preset runs, the lock run, then the model fit.

## Deck

`benches/loop.sp` holds `mdll_core` (the ring, divider, detector, pump, converter, ladder,
comparators and lock detector, as `levels.spice` builds them) under 20 fF on `ck_out`. Nothing
behavioural stands in or between the analog blocks.

| Part | Implementation |
|---|---|
| Reference | PWL source, 50 % duty, 20 ps edges, through a clock buffer of two kit inverters (4 and 16 fins) |
| Logic | `mdll_ctrl` in the wrapper `benches/loop_ctrl.sv` (`timescale 1ps/1ps`), compiled by `iverilog -g2012` into the run folder, `d_cosim` with `simulation="ivlng"` and `delay=1p` |
| Logic inputs | `ref`, `vc_lo`, `vc_hi`, `early`, `lock_err`, `tc` through `adc_bridge` at vdd/2 |
| Logic outputs | `a`, `b`, `pd_en`, `preset`, `hold` through an inverting `dac_bridge` (20 ps edges) into one kit inverter (4 fins) each |
| Register port | the wrapper writes the mode register at reference rise 2, the code register at rise 3, the acquisition length at rise 4 and the code step at the schedule's cycle, counting rises itself; a `d_source` gives only the reset pulse before the first rise (doc/notes/65) |
| Supplies | the core alone on `vdd`, so that its current is the power figure; the bench's drivers on their own supply |
| Status | `locked`, `lol` and `armed` (the logic past acquisition, read from its state) written by the wrapper to `loop_flags.txt` at every falling edge of `ref`; none is bridged, because a bridged flag's edge shifts the ring's integration error (doc/notes/78) |

Every device of the bench carries junction areas and perimeters from its fin count, by the same
rule as the blocks. The preset runs drive the core's logic inputs through the same single
inverters, so both decks load the core alike.

The wrapper starts the logic in code override with tracking on (`MODE_RESET`) and with the
preset code (`CODE_RESET`), and still writes the mode and code registers after reset.
The parameters matter because the logic otherwise presets `vc` to `vm` while it is in reset,
which would pull `vc` off the bench's preset before the first write.

## Preset

Calibration is not run on transistors. The bench finds the code and control voltage for
4.0 GHz at the corner's own temperature, and the control voltage at which the loop starts.
The two whole-core runs use the lock run's largest time step, because trapezoidal
integration lengthens the ring's period by about 0.021 ps/ps² times the square of the step:
at 5 ps that is 0.53 ps an output period, 8.4 ps a reference cycle at the detector, against
2.1 ps at 2.5 ps, so a preset found at 5 ps would start a 2.5 ps run several picoseconds off
its balance point.

1. Code. The ring on its own converter, with the core's loads on `fb` (the model fit's
   loaded-ring deck), runs codes 16 and 48 at `vc` = 0.40, 0.475 and 0.55 vdd, one short deck a
   level. The code whose period at 0.475 vdd (the ladder's `vm`) is 250 ps follows from a line
   through the two codes.
2. Lock point. The whole core runs open loop at that code (`benches/loop_preset.sp`: `pd_en`
   low, `vc` held by a source, the ring injected every sixteenth edge) at four levels, 15, 9
   and 3 mV above and 3 mV below the estimate, fastest first, for 5, 3, 3 and 3 reference
   cycles, and reads the ladder's `vl`, `vm` and `vh`. The free period of a cycle is the median
   of its `fb` intervals that hold no reference edge. A level is read from the first cycle at
   which two successive free periods agree within 0.02 ps, to its end. The bench says when a
   level never agrees and then reads its last cycle. A level at which the ring stalls (a cycle
   with fewer than four free intervals, because a ring late by more than about T_out/4 waits
   for the next reference edge) is left out (doc/notes/150). A quadratic through the levels
   gives the lock point v_lock and the tuning slope K_T there.
3. Balance point. The whole core runs open loop again at v_lock with `pd_en` high, so that the
   pump's charge flows into the `vc` source, for 6, 4 and 4 cycles at reference periods 12 ps
   longer, equal and 12 ps shorter. Since every reference edge re-aligns the ring, each offset
   moves the error at the detector by minus itself. Each offset's error and charge a cycle are
   read from its first two successive cycles whose errors agree within 0.1 ps, to its end,
   after its last missed ring edge (doc/notes/151). The error of zero net charge, between the
   two offsets that bracket it, is the loop's static error e_bal. The loop starts at
   vc0 = v_lock + (e_lock − e_bal) / (16 K_T), where e_lock is the error at the equal period,
   so that the ring's start error is the static error.
4. The lock point must lie between the ladder's `vl` and `vh`, read from the run, or the bench
   fails.

## Run

Reference edges are counted from the first rise at 1 ns. The schedule is fixed before the run
and is the same at every corner.

| Edge | Event |
|---|---|
| before the first | `rst_n` low from 0.3 to 0.7 ns (an earlier pulse is lost, see the design notes) |
| 2, 3, 4 | writes of the mode register (override, tracking on), the code register and the acquisition length (16 cycles) |
| 10 | the logic's close sequence launches the ring, and `pd_en` rises half a cycle later |
| 26 | acquisition ends: loss of lock and tracking are armed |
| 40 to 55 | the 16 judged cycles of the spur and power figures |
| 56 | the reference shifted by T_out/8 (31.25 ps) from this edge on |
| 67 on | every reference period 10 ps longer |
| 94 | the code register written with the preset code plus one (minus one at k = 62), while locked |
| 104 | end |

The logic's default acquisition of 128 cycles would keep the loss-of-lock rules off until edge
138, past every step, so the wrapper shortens it through register 5. The judged window then
begins 14 cycles after the rules are armed. The bench reads the end of acquisition from the
`armed` flag and fails if it comes later than 8 cycles before the judged window.

The 30 cycles from the launch to the judged window are 1.9 time constants at ss, the slowest
corner. Over a 16-cycle window an exponential residue moves the first neighbours' mean about
0.37 times its size at the window's start away from the window's mean, so a start up to
about 4 ps off the balance point still settles by the window at ss, and further off at tt and
ff.

Before the lock run the bench runs the same deck, with the same logic and step, to two
cycles after the launch (the launch run), and reads how far `vc` has moved from its initial
value by then. The `uic` start lifts `vc` by 0.6 to 1.4 mV (+0.57 mV at tt). The first
comparison after the launch sees the ring's own 16th edge, because the divider's first stage
stays parked through the `fb` rise that follows `hold`'s release (doc/notes/164); before, it
found no ring edge there and one down pulse pulled `vc` by 1.8 to 4.3 mV (doc/notes/152). The
lock run's initial `vc` is set that far the other way, so that `vc` sits at the balance point
once the launch has passed.

The phase step comes first, from the settled window, so that its `vc` kick is read against
the flat `vc` of the judged window just before it. The period step follows 10 cycles later.
The phase step's tail and the period step's response decay with the loop's one time constant,
so the period step's fits still read it, and its settled `vc` change is taken against the same
judged window. The period step has 28 cycles and the code step 10, so that lock spans 65
cycles from the judged window to the end.

The transient runs with `method=trap`, a 2.5 ps maximum step, KLU, `rshunt=1e10` and
`trtol=10`, from `uic`, and stops at its last cycle. At 5 ps the error at the detector (R6-4)
scattered by 1.31 ps rms from cycle to cycle in the judged window at tt, against 0.03 ps at
2.5 ps, and the spur read -31.53 against -30.32 dBc, so a 5 ps run can never meet the
settling rule. Only the vectors that the measurement reads are saved (`save` before `tran`).
`--tight reltol=2e-4` tightens the lock run further for design work, and `--step` sets another
largest step for both the preset and the lock run. `--window-only` ends the lock run after the
judged window, for a comparison of the spur and the settling alone. Every source corner is
kept off the step grid by 1.3 ps, and the deck runner moves the stop time off it.

## Settling and lock

The error is settled from the first cycle after which the mean error of every two neighbouring
cycles lies within 0.25 ps of the final value, the mean over the 16 judged cycles. Means of
neighbours are used because at ff the error alternates by about ±1 ps from one cycle to the
next. Because the schedule is fixed, the bench checks after the run that the settling point lies
at or before the first judged cycle and prints `settled = 1`. If it does not, the bench prints
`settled = 0` with the largest distance of a neighbours' mean from the window's mean
(`settle_spread_ps`), says so in its log, and judges lock from the judged window.

`locked` is 1 if, from the settling point to the end of the run (at least 64 cycles, here 65 or
more), the timing error at the detector stays within T_out/4, `lock_err` stays low, and the
logic's `locked` flag rises and, once high, stays high.

## Figures

| Figure | Meaning |
|---|---|
| `locked` | the lock decision above |
| `acq_end_cycle` | the edge at which acquisition ended (`armed` high) |
| `lol_after_acq_cycles` | cycles with `lol` high from the end of acquisition to the end of the run |
| `settled`, `settle_cycle` | 1 if the error settled by the judged window, and the settling point, an edge index |
| `settle_spread_ps` | largest distance of a neighbours' mean from the mean of the judged window |
| `preset_err_lock_ps`, `preset_err_balance_ps` | the balance run's error at the lock point and at zero net charge |
| `err_start_ps` | the error at the first edge after the launch |
| `lock_judged_cycles` | cycles from the settling point to the end |
| `locked_rise_cycle` | cycles from the launch to the logic's `locked` rising |
| `spur_dbc` | sideband at the reference offset from the `ck_out` rising edges of the 16 judged cycles, no trim |
| `spur_half_dbc` | sideband at half the reference offset from the same edges, which an error alternating cycle to cycle puts there; no row judges it |
| `power_mw` | mean power of the core's supply over the judged cycles |
| `err_static_ps` | mean timing error at the detector's inputs (the ring's 16th `fb` rise less `ref`'s rise), positive when the ring is late |
| `err_x_ps` | displacement of the injected edge at `x`: the mean free `x` interval less the injected one |
| `out_step_ps` | the same displacement on `ck_out`, the sawtooth step that the output carries |
| `spur_from_detector_dbc`, `spur_from_out_step_dbc` | 20 log10(f_out Δ) of the two |
| `spur_free_cycles_dbc` | the spur of the same edges with each injected interval set to the mean of its free ones: what the free cycles carry by themselves |
| `free_ref_high_ps`, `free_ref_low_ps` | mean free `fb` period with `ref` high and with `ref` low (FC-1) |
| `tc_lag_ps` | `tc`'s toggle after `ref`'s rise in lock (R2-2) |
| `judged_vc_drift_mv` | change of `vc` over the judged window, from a straight line |
| `phase_vc_excursion_mv` | largest deviation of `vc` after the phase step from its mean over the judged window, part (c) |
| `period_tau_ns`, `period_tau_cycles` | time constant of the error's decay after the period step, part (a) |
| `g_loop` | the transistors' loop gain from the period step, 1 − exp(−1/`period_tau_cycles`) |
| `g_model`, `g_model_over_loop` | the model's g at the preset code and the transistors' lock point, and its ratio to `g_loop` (see below) |
| `period_vc_change_mv` | settled change of `vc` after the period step against the judged window, from an exponential fit, part (b) |
| `code_step_err_max_ps` | largest timing error after the code step (DR-4) |
| `code_step_lock_kept` | 1 if `locked` stayed high and `lock_err` low through the code step |
| `preset_minutes`, `lock_run_minutes`, `bench_minutes` | wall-clock minutes of the preset, the lock run and the whole bench |

A loss of lock after the phase step ends the step figures at that cycle, and the bench prints the edge where it happened.

The measurements are in `scripts/measure.py`, with their tests in `tests/test_measure.py`.
The spur is the bin at one reference frequency of the output edges' phase against their own
straight line, over exactly 16 reference cycles (on a repeating pattern 16 cycles read within
0.03 dB of 64). A sawtooth of step Δ reads 20 log10(f_out Δ) (-25.8 dBc for 12.9 ps at 4 GHz).
The measurement fails when the window does not hold exactly 16 × 16 edges or when any interval
lies more than 35 % from the fitted period, because a missing or an extra edge would otherwise
read as a spur.

## Model comparison

`model_err_pct` is the largest relative difference of parts (a), (b) and (c) between these
transistor figures and the same steps on the model fitted at the same corner. After the lock
run the bench fits the blocks with `scripts/modelfit.py` (both temperature ends, one ngspice
process), writes `model/params.txt` in its run folder and runs the model's step responses at the
preset code. It prints `model_a`, `model_b`, `model_c`, each part's difference and the row. When
the fit or the model run fails, the bench prints every transistor figure, says why the row is
not measured, and exits non-zero.

Beside `g_loop` the bench prints the model's g as `g_model`: 16 K_T icp / C_f from the fitted
blocks at the preset code and the transistors' own lock point `vc`, with icp the mean of the
up and down currents there. Its log also gives the g of the model's own decay at the model's
lock point for the same code. `g_model_over_loop` is the ratio of `g_model` to `g_loop`.

## Time

The architecture allows the lock run 30 minutes of one core a corner at the 2.5 ps step, the
preset 3 and the model fit 9. Measured in design runs of the bench on the netlist with the
pump's bias capacitor, three bench runs at once on the eight cores beside a few model benches,
so these are not minutes alone:

| Part | tt | ss | ff |
|---|---|---|---|
| code search, lock point and balance runs | 9.7 | 9.6 | 10.2 |
| launch run (to two cycles after the launch) | 2.1 | 2.1 | 2.4 |
| lock run (105 cycles) | 25.1 | 23.3 | 27.6 |
| model fit and model runs | 4.7 | 4.3 | 5.2 |
| whole bench | 41.6 | 39.3 | 45.4 |

The lock run costs about 14 to 16 s a reference cycle here. Nearly all of the time is spent
evaluating the BSIM-CMG devices, so the cost follows the device count times the iteration
count. A settling run with the oscillator and divider behavioural keeps about three quarters
of the devices and saves too little (doc/notes/89), so the bench runs whole on transistors.
In the clean-clone CI run of commit f6af8e8, eight processes at once, the lock run took 32.2 (tt), 30.0 (ss) and
35.3 minutes (ff) and the whole bench 46.1, 43.5 and 50.5. The specification's two-run form is
not built. The schedule can still give up 6 cycles (the judged window at edge 34, the earliest
that the armed rules allow), because every corner now settles by cycle 32.

## Results

Schematic (transistors with estimated wire loads), logic in Icarus, ideal C_f, 105 cycles at
the 2.5 ps step, on the netlist with the pump's bias capacitor (doc/notes/163): design runs
`python3 benches/loop.py --corner X`, with the model side read again by `--reread` once the
fit scaled the pump's currents by the ring's load. The clean-clone CI run of commit f6af8e8 read the same
figures.

| Figure | tt, 25 C | ss, 125 C | ff, -40 C |
|---|---|---|---|
| preset code, lock point, balance point | 34, 0.33601 V, 0.33560 V | 9, 0.32023 V, 0.31989 V | 55, 0.35209 V, 0.35168 V |
| balance run: error at the lock point, at zero charge, charge a ps | -4.55, -1.05 ps, 18.7 aC | -4.83, -2.11 ps, 15.6 aC | -3.22, +0.30 ps, 23.7 aC |
| `vc` moved by the launch, lock run's initial `vc` | -2.067 mV, 0.33767 V | -1.434 mV, 0.32133 V | -2.966 mV, 0.35465 V |
| locked, from the settling point to cycle 104 | 1 | 1 | 1 |
| settled, settling point, largest neighbours' mean off the window's mean | 1, cycle 32, 0.05 ps | 1, cycle 20, 0.04 ps | 1, cycle 31, 0.00 ps |
| spur, cycles 40 to 55, and f_ref/2 sideband | -37.02, -80.4 dBc | -42.49, -89.7 dBc | -36.13, -83.5 dBc |
| static error, error at `x`, `out_step` | -0.81, 1.29, 3.54 ps | -2.06, 0.10, 2.02 ps | +0.40, 1.81, 3.93 ps |
| `vc` drift over the judged window | +0.013 mV | -0.010 mV | 0.000 mV |
| phase step: `vc` excursion | -0.336 mV | -0.247 mV | -0.523 mV |
| period step: decay, g_loop | 10.1 cycles, 0.0940 | 14.4 cycles, 0.0673 | 6.6 cycles, 0.1407 |
| period step: settled `vc` change | -1.131 mV | -1.208 mV | -1.170 mV |
| g_model at the transistors' lock point, ratio to g_loop | 0.0967, 1.029 | 0.0636, 0.944 | 0.1462, 1.040 |
| model_match: (a), (b), (c), row | 10.5, 6.2, 3.1, 10.5 % | 0.6, 3.9, 2.2, 3.9 % | 6.0, 3.6, 1.5, 6.0 % |
| largest error after the code step, lock kept | +22.2 ps, 1 | +25.3 ps, 1 | +24.0 ps, 1 |
| power | 0.823 mW | 0.643 mW | 1.103 mW |

The static errors agree with the balance runs' errors at zero net charge within 0.3 ps. Before
the capacitor (clean-clone CI run of commit 4d1f1af) the same corners read static errors of
+3.63, +5.17 and +2.25 ps, spurs of -29.66, -28.46 and -32.55 dBc, and g_loop 0.0692, 0.0524 and
0.1093, 1.59, 1.32 and 1.46 times the model's. A run from the tt preset above at a 1.25 ps step
to the end of the judged window (`--preset-from` the tt run folder, `--step 1.25 --window-only`,
30.3 minutes of lock run) read -36.94 dBc against -37.02 dBc at 2.5 ps, 0.08 dB apart, with a
static error of -0.82 against -0.81 ps.
