# Loop bench

The loop bench runs the whole MDLL as transistors at one corner, with the logic
(`rtl/mdll_ctrl.sv`) beside it in ngspice's `d_cosim` under Icarus. It starts the loop from a
preset line code and control voltage with a phase error, lets the error settle, judges lock over
64 reference cycles, and then, in the same run, applies a reference period step, a reference
phase step and a one-LSB code step written through the register port. You run it with

```
python3 benches/loop.py --corner tt            # or: signoff sim signoff/mdll.toml loop --corner tt
```

and it prints the rows `locked`, `spur_dbc`, `power_mw` and `model_err_pct` with the figures
behind them, and draws the lock transient to `loop_<corner>_<temp>.png` in its run folder. It
uses one ngspice process at a time; `--jobs 2` runs the first two preset runs side by side.

## Deck

`benches/loop.sp` holds `mdll_core` (the ring, divider, detector, pump, converter, ladder,
comparators and lock detector, as `levels.spice` builds them) under 20 fF on `ck_out`. Nothing
behavioural stands in or between the analog blocks.

| Part | Implementation |
|---|---|
| Reference | PWL source, 50 % duty, 20 ps edges, through a clock buffer of two kit inverters (4 and 16 fins) |
| Logic | `mdll_ctrl` in the wrapper `benches/loop_ctrl.sv` (`timescale 1ps/1ps`), compiled by `iverilog -g2012` into the run folder, `d_cosim` with `simulation="ivlng"` and `delay=1p` |
| Logic inputs | `ref`, `vc_lo`, `vc_hi`, `early`, `lock_err`, `tc` through `adc_bridge` at vdd/2 |
| Logic outputs | `a`, `b`, `pd_en`, `preset`, `hold` through `dac_bridge` (20 ps edges) into an output stage of two kit inverters (2 and 4 fins) each |
| Register port | the wrapper writes the mode register at reference rise 2, the code register at rise 3 and the code step at the schedule's cycle, counting rises itself; a `d_source` gives only the reset pulse before the first rise (doc/notes/65) |
| Supplies | the core alone on `vdd`, so that its current is the power figure; the bench's drivers on their own supply |
| Probes | `locked` and `lol` through `dac_bridge`, used only by the measurement |

Every device of the bench carries junction areas and perimeters from its fin count, by the same
rule as the blocks.

The wrapper starts the logic in code override with tracking on (`MODE_RESET`) and with the
preset code (`CODE_RESET`), and still writes the mode and code registers after reset.
The parameters matter because the logic otherwise presets `vc` to `vm` while it is in reset,
which would pull `vc` off the bench's preset before the first write.

## Preset

Calibration is not run on transistors. The bench finds the code and control voltage for
4.0 GHz from short open-loop runs of the same core (`benches/loop_preset.sp`: `pd_en` low, `vc`
held by a source, the ring injected every sixteenth edge). The free ring period is taken as the
median of the `fb` intervals that hold no reference edge.

1. Codes 16 and 48 at `vc` = 0.30, 0.45, 0.60 and 0.75 vdd, wide enough for any window that
   the ladder sets. The run reads the ladder's `vl`, `vm` and `vh`, and the code whose period at
   `vm` is 250 ps follows from a line through the two codes.
2. That code at four levels, 10 and 30 mV either side of the estimated lock point. A quadratic
   through the four periods gives the lock point and the tuning slope there.
3. The lock point must lie between the ladder's `vl` and `vh`, read from the run, or the bench
   fails. The loop then starts at the lock point plus 25 ps / (16 K_T), so that the ring is about
   25 ps early at the detector, on the fast side, from which the loop always converges.

## Run

Reference edges are counted from the first rise at 1 ns.

| Edge | Event |
|---|---|
| before the first | `rst_n` low from 0.3 to 0.7 ns (an earlier pulse is lost, see the design notes) |
| 2, 3 | writes of the mode register (override, tracking on) and of the code register |
| 10 | the logic's close sequence launches the ring, and `pd_en` rises half a cycle later |
| 82 to 145 | the 64 judged cycles (the logic raises `locked` 64 clean cycles after the launch, 68 in the first runs, so 8 cycles of margin are left) |
| 146 on | every reference period 10 ps longer |
| 182 | the reference shifted by T_out/8 (31.25 ps) from this edge on |
| 194 | the code register written with the preset code plus one (minus one at k = 62), while locked |
| 206 | end |

The transient runs with `method=trap`, a 5 ps maximum step, KLU, `rshunt=1e10` and `trtol=10`,
from `uic`. The settled change of `vc` after the period step is about a millivolt and its
excursion after the phase step a fraction of one, so the review (R3-2) asks for a tighter
`reltol` on this deck. `--tight reltol=2e-4` gives it, at 16 % more time on a 14-cycle run; the
sign-off run leaves it off until the bench fits its time budget. The stop time and every source corner are kept
off the step grid by 1.3 ps.

## Figures

| Figure | Meaning |
|---|---|
| `locked` | 1 if over the judged cycles the timing error stays within T_out/4, `lock_err` stays low and the logic's `locked` is high |
| `spur_dbc` | sideband at the reference offset from the `ck_out` rising edges of the judged cycles, no trim |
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
straight line, over exactly 64 reference cycles. A sawtooth of step Δ reads 20 log10(f_out Δ)
(-25.8 dBc for 12.9 ps at 4 GHz).

## Model comparison

`model_err_pct` is the largest relative difference of parts (a), (b) and (c) between these
transistor figures and the same steps on the model fitted at the same corner. After the lock
run the bench fits the blocks with `scripts/modelfit.py` (both temperature ends, one ngspice
process), writes `model/params.txt` in its run folder and runs the model's step responses at the
preset code. It prints `model_a`, `model_b`, `model_c`, each part's difference and the row. When
the fit or the model run fails, the bench prints every transistor figure, says why the row is
not measured, and exits non-zero.

## Time

One corner takes about 80 minutes of one core, against the 30 minutes that the architecture
allows. The preset search takes about 9 minutes (three open-loop runs of 14 cycles),
the lock run 69 minutes at ss and 79 at tt (221 reference cycles, about 20 s a cycle with the
ring running, at 50 steps an output period), and the model fit about 7 minutes. The 64 cycles
that the logic needs before `locked` rises and the 64 judged cycles take 140 of the cycles by
themselves, so the one-run form cannot fit 30 minutes at this step count. The specification's
two-run form is the fallback and is not built.

## First runs

Schematic (transistors with estimated wire loads), logic in Icarus, before the judged cycles
were moved to edge 82 (they began at edge 76, and the logic raised `locked` at edge 78).

| Figure | tt, 25 C | ss, 125 C |
|---|---|---|
| preset code, lock point | 36, 0.4207 V | 0, 0.4214 V |
| `locked` | 0 (flag low in the first two judged cycles) | 0 (the same) |
| largest error over the judged cycles | 19.0 ps | 19.6 ps |
| `spur_dbc` | -18.2 | -20.5 |
| `power_mw` | 0.604 | 0.475 |
| `err_static_ps`, `err_x_ps`, `out_step_ps` | -18.8, -13.9, -28.9 | -19.2, -14.6, -22.3 |
| `spur_from_out_step_dbc`, `spur_free_cycles_dbc` | -18.8, -43.4 | -21.0, -45.8 |
| `free_ref_high_ps`, `free_ref_low_ps` | 248.28, 248.09 | 248.65, 248.54 |
| `tc_lag_ps` | 44.4 | 63.0 |
| `period_tau_ns` (cycles) | 51.8 (12.9) | 93.2 (23.3) |
| `period_vc_change_mv` | -0.93 | -1.47 |
| `phase_vc_excursion_mv` as printed | -1.68 | -1.10 |
| the same, cut at the loss of lock (read again from the same waveforms) | -0.25 | -0.15 |
| model (a), (b), (c) at this corner | 54.5 ns, -0.89 mV, -0.196 mV | fit failed (lock detector at 125 C) |
| `model_err_pct` as printed, and with (c) cut at the loss of lock | 88.4 (5.4, 4.2, 88.4), 20.7 | not measured |

The spur is the output's sawtooth. 20 log10(f_out Δ) with the step measured on `ck_out` gives
the printed spur within 0.5 dB at both corners, and the free cycles alone give -43 dBc or less,
so the ring's dependence on the level of `ref` (FC-1) is gone. The step at the output is the
detector's offset and the injected edge's own displacement together (at tt -18.8 ps at the
detector, -28.9 ps at the output), so both must be removed to reach the row.

At both corners the cycle after the phase step (ring about 51 ps early at the detector) left
`tc` without a toggle. The logic's ring-stopped check then raised `lol` at edge 191 and closed
the loop again, so the code step at edge 204 fell into the new acquisition and the DR-4 figure
of these runs is not valid. The excursion that these runs printed took in the relaunch, so the
bench now ends every step figure at the first cycle with `lol` high or no ring edge, and says so.
At ss the period step had not settled in 48 cycles (the error's time constant 23 cycles, that
of `vc` 45), so part (b) there rests on the fit's extrapolation.
