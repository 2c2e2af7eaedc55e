# Loop bench

The loop bench runs the whole MDLL as transistors at one corner, with the logic
(`rtl/mdll_ctrl.sv`) beside it in ngspice's `d_cosim` under Icarus. It starts the loop from a
preset line code and control voltage with a phase error, lets the error settle, reads the spur
on 16 settled reference cycles, and then, in the same run, applies a reference period step, a
reference phase step and a one-LSB code step written through the register port. Lock is judged
from the settling point to the end of the run, through the three steps. You run it with

```
python3 benches/loop.py --corner tt            # or: signoff sim signoff/mdll.toml loop --corner tt
```

and it prints the rows `locked`, `spur_dbc`, `power_mw` and `model_err_pct` with the figures
behind them, and draws the lock transient to `loop_<corner>_<temp>.png` in its run folder. It
starts at most two ngspice processes at once: the first two preset runs side by side
(`--jobs`), then the lock run beside the model fit.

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
4.0 GHz in two steps at the corner's own temperature.

1. Code. The ring on its own converter, with the core's loads on `fb` (the model fit's
   loaded-ring deck), runs codes 16 and 48 at `vc` = 0.40, 0.475 and 0.55 vdd, one short deck a
   level. The code whose period at 0.475 vdd (the ladder's `vm`) is 250 ps follows from a line
   through the two codes. This takes about 1.5 minutes of one core at tt, against about 9 for
   the two whole-core runs that it replaced.
2. Lock point. The whole core runs open loop at that code (`benches/loop_preset.sp`: `pd_en`
   low, `vc` held by a source, the ring injected every sixteenth edge) at four levels, 10 and
   30 mV either side of the estimated lock point, and reads the ladder's `vl`, `vm` and `vh`.
   The free ring period is the median of the `fb` intervals that hold no reference edge. A
   quadratic through the four periods gives the lock point and the tuning slope there.
3. The lock point must lie between the ladder's `vl` and `vh`, read from the run, or the bench
   fails. The loop then starts at the lock point plus 10 ps / (16 K_T), so that the ring is about
   10 ps early at the detector, on the fast side, from which the loop always converges.

## Run

Reference edges are counted from the first rise at 1 ns. The schedule is fixed before the run
and is the same at every corner.

| Edge | Event |
|---|---|
| before the first | `rst_n` low from 0.3 to 0.7 ns (an earlier pulse is lost, see the design notes) |
| 2, 3, 4 | writes of the mode register (override, tracking on), the code register and the acquisition length (16 cycles) |
| 10 | the logic's close sequence launches the ring, and `pd_en` rises half a cycle later |
| 26 | acquisition ends: loss of lock and tracking are armed |
| 46 to 61 | the 16 judged cycles of the spur and power figures |
| 62 on | every reference period 10 ps longer |
| 90 | the reference shifted by T_out/8 (31.25 ps) from this edge on |
| 100 | the code register written with the preset code plus one (minus one at k = 62), while locked |
| 110 | end |

The logic's default acquisition of 128 cycles would keep the loss-of-lock rules off until edge
138, past every step, so the wrapper shortens it through register 5. The judged window then
begins 20 cycles after the rules are armed. The bench reads the end of acquisition from the
`armed` flag and fails if it comes later than 8 cycles before the judged window.

The 36 cycles from the launch to the judged window allow about 2.2 time constants of the
error's decay at ss, where the time constant after the period step is 15.9 cycles (design run
at ss, code 10), so the error there still moves toward its final value as the window opens
(from +3.0 to +4.6 ps over cycles 40 to 62, about 0.07 ps a cycle). At tt and ff the time
constants were 10.7 and 10.9 cycles (clean-clone CI run of commit 4bb7972). The period step's
decay has the loop's own time constant, like the remaining settling, so the fit of the step
still reads one time constant.

The settling rule asks the mean error of each two neighbouring cycles to stay within 0.25 ps
of its final value. It was not met by cycle 70 in the 147-cycle runs of the CI run of commit
f35be9f (tt wander 0.51 ps, ss 0.35 ps, ff alternation 1.58 ps), nor by cycle 46 in the
111-cycle runs of the CI run of commit ac89b1c (0.65, 0.42 and 2.13 ps). The bench then prints `settled = 0`
and `settle_spread_ps`, says so in its log, and judges lock from the judged window to the end.
The shortfall stands on `signoff/pending` as `loop-settling`. The period step then has 28
cycles, so that the run (111 cycles) leaves exactly the 64 cycles of the lock decision from the
judged window to the end. Since the rule is not met at any length the lock run can afford, the
window comes as early as the armed rules allow, with a smaller start error (10 ps in place of
25 ps), which saves 24 cycles (about 11 minutes of one core) a corner.

The transient runs with `method=trap`, a 5 ps maximum step, KLU, `rshunt=1e10` and `trtol=10`,
from `uic`, and stops at its last cycle. Trapezoidal integration lengthens the ring's period by
about 0.021 ps/ps² times the square of the step, so a longer step moves the lock point and the
5 ps step is kept. Only the vectors that the measurement reads are saved (`save` before `tran`).
The settled change of `vc` after the period step is about a millivolt and its excursion after
the phase step a fraction of one, so the review (R3-2) asks for a tighter `reltol` on this deck.
`--tight reltol=2e-4` gives it, at 16 % more time on a 14-cycle run; the sign-off run leaves it
off. Every source corner is kept off the step grid by 1.3 ps, and the deck runner moves the
stop time off it.

## Settling and lock

The error is settled from the first cycle after which the mean error of every two neighbouring
cycles lies within 0.25 ps of the final value, the mean over the 16 judged cycles. Means of
neighbours are used because at ff the error alternates by about ±1 ps from one cycle to the
next. Because the schedule is fixed, the bench checks after the run that the settling point lies
at or before the first judged cycle, and fails with both cycles named if it does not.

`locked` is 1 if, from the settling point to the end of the run (at least 64 cycles, here 76 or
more), the timing error at the detector stays within T_out/4, `lock_err` stays low, and the
logic's `locked` flag rises and, once high, stays high.

## Figures

| Figure | Meaning |
|---|---|
| `locked` | the lock decision above |
| `acq_end_cycle` | the edge at which acquisition ended (`armed` high) |
| `lol_after_acq_cycles` | cycles with `lol` high from the end of acquisition to the end of the run |
| `settle_cycle` | the settling point, an edge index |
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
| `period_tau_ns`, `period_tau_cycles` | time constant of the error's decay after the period step, part (a) |
| `period_vc_change_mv` | settled change of `vc` after the period step, from an exponential fit, part (b) |
| `phase_vc_excursion_mv` | largest deviation of `vc` after the phase step from the period step's fitted settling, part (c) |
| `code_step_err_max_ps` | largest timing error after the code step (DR-4) |
| `code_step_lock_kept` | 1 if `locked` stayed high and `lock_err` low through the code step |

A loss of lock after the period step ends the step figures at that cycle, and the bench prints the edge where it happened.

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

## Time

The architecture allows the lock run 22 minutes of one core a corner, the preset search 3 and
the model fit 9. Measured on the committed netlists (534 devices in the core) at ss, 125 C,
code 10, in design runs with four to six other ngspice processes on the eight cores:

| Part | Minutes | Processes |
|---|---|---|
| code search (three short decks of the ring on its converter) | 1.5 (at tt, alone) | one |
| code search and preset at the chosen code (the whole core, 14 cycles) | 3.5 | one |
| lock run (111 cycles, 5 ps step) | 34.9 | one |
| model fit | 0 (found in the deck cache), about 10 otherwise | one |
| whole bench | 38.4 | one |

The lock run costs about 22 s of one core a running reference cycle (6.5 ms an iteration, about
3,500 iterations a cycle). Nearly all of it is spent evaluating the BSIM-CMG devices, so the
cost follows the device count times the iteration count. The lock run needs over 30 minutes
alone, so the specification's two-run form could serve in its place, but a settling run with
the oscillator and divider behavioural keeps about three quarters of the devices and saves too
little (doc/notes/89). The bench therefore runs whole on transistors.

A longer step was tried as a pair of full runs at ss, 125 C, code 10, which differ only in
the step (design runs):

| Figure | 5 ps | 7 ps |
|---|---|---|
| lock run, minutes | 34.9 | 31.5 |
| locked | 1 | 1 |
| spur, dBc | -28.93 | -29.17 |
| f_ref/2 sideband, dBc | -73.0 | -63.6 |
| power, mW | 0.649 | 0.651 |
| static error, ps | 4.19 | 4.48 |
| decay after the period step, cycles | 15.9 | 89.1 |

At 7 ps the error jitters by about 1 ps from cycle to cycle, which breaks the decay fit and
lifts the f_ref/2 sideband, so the 5 ps step stays.

## Results

Schematic (transistors with estimated wire loads), logic in Icarus, from the clean-clone CI
run of commit ac89b1c (111 cycles, 5 ps step, one process a corner).

| Figure | tt, 25 C | ss, 125 C | ff, -40 C |
|---|---|---|---|
| preset code | 34 | 10 | 56 |
| locked, cycles 46 to 110 | 1 | 1 | 1 |
| end of acquisition, `lol` after it | cycle 26, 0 | cycle 26, 0 | cycle 26, 0 |
| `locked` rises after the launch | 68 cycles | 68 cycles | 68 cycles |
| spur, cycles 46 to 61 | -31.3 dBc | -28.9 dBc | -35.5 dBc |
| f_ref/2 sideband | -67.3 dBc | -73.0 dBc | -54.8 dBc |
| free cycles alone | -56.8 dBc | -56.1 dBc | -53.3 dBc |
| static error | +2.75 ps | +4.19 ps | +1.35 ps |
| injected edge's displacement (`out_step_ps`) | 6.46 ps | 8.84 ps | 3.82 ps |
| power | 0.822 mW | 0.649 mW | 1.109 mW |
| `tc` after the reference's rise | 137 ps | 184 ps | 103 ps |
| decay after the period step (fitted toward the level ahead of it, CI run of commit 4bd00bc) | 12.0 cycles | 15.1 cycles | 5.4 cycles |
| largest error after the code step, lock kept | +26.1 ps, 1 | +27.4 ps, 1 | +24.6 ps, 1 |
| model_match (largest part, CI run of commit 4bd00bc) | 47.0 % (c) | 28.1 % (c) | 50.9 % (c) |
| lock run, whole bench | 48.9, 55.0 minutes | 42.1, 48.0 minutes | 56.2, 62.6 minutes |

At tt the error wanders by about 0.4 ps from cycle to cycle and at ff by about 1.5 ps. With a
free settled value the decay fitted over the 28 cycles after the period step was loose there
(17.5 cycles at tt in the CI run of commit ac89b1c), so the fit now takes the error's mean over
the judged window as the level it returns to, as the model's decay does. The spur comes mostly from the injected edge's displacement (DR-2), not
from the free cycles.
