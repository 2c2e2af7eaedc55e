# Lamtic real-number model

The model in `model/mdll_model.sv` stands in for every analog block of the MDLL when you
run the logic (`rtl/mdll_ctrl.sv`) through cold start, calibration, long ramps and relock.
It is stepped once per reference cycle, on the rising edge of `ref`, and each line of its
cycle is one equation of the architecture's loop. Its numbers come from a parameter file
that `scripts/modelfit.py` writes after simulating the transistor blocks in ngspice at one
corner and supply, at both temperature ends (-40 and 125 C). Between the two ends every
parameter is linear in the junction temperature `temp_c`.

## Equations

The ring's period at line code k (k = a + b) and control voltage vc is

    T(k, vc, temp) = T_fix(k) + C(k) V / i(vc)

where i(vc) is the converter's output current (the current of its diode on `vbp`, which the
cells mirror) and V is the supply, taken from a table that runs from vc = 0 to the supply so that the floor
current below the window is kept (review DR-6). The parameter file holds the product
C(k) V as `k_line`, in A s.

Each cycle starts at a reference edge (the injected edge) and the ring's 16th edge falls at
16 T after it. At the next reference edge the timing error is

    e = 16 T - T_ref

positive when the ring is late. A late ring beyond half an output period is not replaced:
its next cycle starts from its own 16th edge. The detector and pump move vc by

    dvc = Q(e, vc, temp) / C_f(vc, temp)

where Q is the charge that the transistor core delivers into vc in one reference cycle at
timing error e, read from a table. The table holds one row a vc level (the low comparator
trip, `vm` and the high trip) at each temperature end. Within a row Q is linear between the
measured errors, and beyond the row's first or last error it carries on with that end
segment's slope. Between levels Q is linear in vc and held at the end rows beyond them, and
the two temperature ends are blended like every other parameter. In the model the error
that enters Q is held within -T_ref and half an output period. The error where Q is zero is
the loop's static error, and the slope dQ/de there is the detector and pump's gain, so the
loop gain of a lock point is

    g = 16 K_T dQ/de / C_f,  K_T = |dT/dvc|

C_f is a table over vc as well. With the ideal `Cf` line in `spice/mdll_core.sp` all its
entries are equal. With a MOS capacitor they follow its voltage dependence.

The other blocks:

| Block | Model |
|---|---|
| presets | vc is set to `vm`, `vl` or `vh` at each reference edge while `preset` is not 00 |
| comparators | `vc_lo` rises below the low trip and falls above it plus the hysteresis; `vc_hi` the same at the high trip; each trip moves by its offset knob |
| lock detector | `lock_err` is high when pd_en is high and \|e\| > tau, tau = tau_ratio T / 4 (the replica follows code and bias, so tau follows T) |
| early | the sign of e at the reference edge (1: the 16th edge came first) |
| tc | toggles at the 16th edge (or at the reference edge injected in its place) plus `t_tc` and the `tc_lag_ps` knob |
| hold | the ring stands still; the next reference edge with `hold` low launches it |

The line is fitted at k = 0, 31 and 62. Between them T_fix and C are linear in k, except at
the two major carries (k 30 to 31 and 31 to 32): there each step is set to 0.8 % of the
period, the code-step row's bound, so that the model needs no mismatch runs and errs on the
pessimistic side.

## Ports and knobs

The ports are those of the logic's interface (`ref`, `a`, `b`, `pd_en`, `hold`, `preset` in;
`vc_lo`, `vc_hi`, `early`, `lock_err`, `tc` out). Because Icarus handles real ports poorly,
everything real is a variable or a task of the instance that you reach hierarchically:

| Name | Kind | Meaning |
|---|---|---|
| `temp_c` | knob | junction temperature, C; you can change it at any time |
| `tc_lag_ps` | knob | extra lag of `tc` after its nominal toggle |
| `cmp_offset_lo_v`, `cmp_offset_hi_v` | knob | comparator offsets, V |
| `force_vc(volts, ns)` | task | holds vc at a value for a time, then releases it |
| `set_vc(volts)` | task | sets vc once |
| `vc` | probe | control voltage, V |
| `err_ps` | probe | timing error of this cycle, ps, positive when the ring is late |
| `t_out_ps`, `tau_ps` | probe | ring period and lock-detector threshold of the running cycle |
| `code`, `cycles`, `slips` | probe | code on the banks, reference cycles, cycles not replaced |
| `vdd` | probe | supply of the fitted corner |

## Parameter file

The model reads its parameters at time 0 from the file named by `+params=FILE`, or from
`model/params_tt.txt` without it. Each line is `name value`, and lines that begin with `#`
are comments. Names ending in `_cold` or `_hot` belong to one temperature end, and a name
with `.j` is entry j of a table. A missing file, a garbled line or a missing scalar stops
the simulation.

| Name | Fitted from |
|---|---|
| `vdd` | the corner's supply |
| `cf_vc`, `cf` (`cf_n` entries) | C_f at 0 V, both comparator trips, `vl`, `vm`, `vh` and the supply: a small-signal run at 1 MHz of whatever the core netlist places on vc as its loop filter (the `Cf` line or an `mdll_cf` instance), vc held by a source |
| `r_conv` | the converter's resistor from its inner node to `vss`, at `rspread` |
| `vl`, `vm`, `vh` | operating point of `mdll_vref` |
| `cmp_lo_trip`, `cmp_lo_hyst`, `cmp_hi_trip`, `cmp_hi_hyst` | `mdll_vref` and two `mdll_cmp`, vc ramped slowly through each trip and back |
| `conv_vc`, `conv_i` | DC sweep of `mdll_v2i` (pump attached) from 0 to the supply, current of a copy of the diode whose drain follows `vbp`; the sweep also gives `vbp` and `vbn` for the unloaded ring deck and the lock detector's deck |
| `charge_vc`, `charge_e`, `charge_q` (`charge_m` levels of `charge_n` points, entry j n + i for point i of level j) | the whole core open loop (see Charge table below): errors in s and charges in C |
| `t_fix`, `k_line` | the ring on its own converter (mux, two cells, two banks, divider, detector and output buffer as loads, as in the line bench), vc held at `vl` and then at `vh` (one run a level): the converter starts from its operating point (from 0 V with 30 ns for k = 0 where that does not converge), k = 0 runs 7.5 ns and k = 31 and 62 4.5 ns each, and three periods are measured at the end of each slot. T = T_fix + K/i(vc) through the two levels, with i the converter's unloaded current from the sweep. The same points run once more with `vbp` and `vbn` held at the unloaded DC outputs, for the loading ratio |
| `tau_ratio` | `mdll_lockdet` with its replica on code 31 and `vbp`, `vbn` at the converter's DC outputs at `vm`: after two clearing pairs, up first and dn \|e\| later, \|e\| stepped from 0.13 to 0.64 of the ring's period there in steps of 0.03, each trial after a clearing pair; tau is taken halfway between the last pair that left `lock_err` low and the first that raised it, over T/4 |
| `t_tc` | 0: the divider's lag after the 16th edge is left to the `tc_lag_ps` knob |

`model/params_tt.txt` is the file of tt at 0.70 V, which the logic's testbench uses by
default; `params_ss.txt` (0.665 V) and `params_ff.txt` (0.735 V) are the other corners' files,
on which the testbench runs its `trips` case. They are copies of the `params.txt` that the
model bench wrote at each corner, and the first line of each names the command that made it.

On its own converter the running ring is 3 to 21 % slower than on the converter's unloaded
bias (the model bench's `ring_loaded_ratio` figures: the most at k = 0 and `vl` at -40 C, the
least at k = 62 and `vh` at 125 C), because its kicks on `vbp` and `vbn` are rectified by the
regulator. The fitted line therefore matches the line bench: at every corner the model's
`line_f_ghz` figures at k = 0 and `vh` and at k = 62 and `vl` lie within 0.3 % of the line
bench's f_max and f_min (for example ss 125 C, k = 0, `vh`: 4.599 against 4.59 to 4.60 GHz;
ff 125 C, k = 62, `vl`: 3.14 against 3.14 to 3.15 GHz), and at k = 31 (tt -40 C) 3.065
against 3.071 GHz at `vl` and 4.623 against 4.616 GHz at `vh`.

## Charge table

The charge table is measured in the core's own open-loop deck, so that the detector sees the
ring's `fb` edge, the divider's `sel` timing and its replica loads exactly as in the loop. The
deck is the loop bench's preset deck (`benches/loop_preset.sp`): the whole `mdll_core` at the
code whose fitted period at that level lies nearest 250 ps, so that the ring runs near 4 GHz as
in the loop (k = 0 at the low trip where no code reaches 4 GHz), its reference through the bench's clock buffer pair, its logic levels through
kit inverters and its output buffer under 20 fF, with `pd_en` high and vc held by a voltage
source. The charge of a cycle is the integral of that source's current from the middle of
one reference cycle to the middle of the next, positive into vc.

Each level runs as its own transient at a 2.5 ps step. The core starts from 0 V with the ring
held for nine reference cycles, and the first cycle after the launch is run early and left
out of the table. Each later reference interval is 16 ring periods less the error wanted, so
the ring's 16th edge comes that much late or early. The ring period is that of the loaded-ring
deck at the same vc and code, made 0.6 % longer because the whole core runs that much
slower. The planned errors are -0.3, -0.1, -0.03, +0.03 and +0.1 of the output period. The
table holds the errors read from the waveforms, not the plan: the core's `ref` crossing
against the `fb` rise nearest it (`scripts/measure.py` `edge_errors`), as the loop bench reads
them. The fit fails when a cycle has no `fb` rise within half a period of `ref`, when its error
lies more than 0.15 T_out from the plan, or when the charge of a row does not rise with the
error, which is what a missed detector edge does. A row that fails the last check runs once
more with a second early cycle after the launch, because an edge lost at the launch leaves
`up` high for two cycles (design note 144).

The late side stops at +0.1 T_out. Past about +40 ps the core's late edge is compressed, because
`sel` falls after `fb` and the injected cycle stretches (design note 100, on `sel` with a late ring), and
past about +60 ps the detector misses the edge and `up` stays high for a whole cycle
(design note 141). The early side reaches -0.3 T_out, past the lock detector's
threshold, because acquisition pulses are not bounded (review R7-1).

## Model bench

You run the model bench at one corner with

    signoff sim signoff/mdll.toml model --corner tt

or, outside sign-off, `python3 benches/model.py --corner tt [--vdd 0.665] [--out DIR]`. It
fits the blocks (one ngspice process, one temperature end after the other), writes `params.txt` to its
run folder, compiles the model with the harnesses in `tb/modelbench/` and the logic, and
prints the figures below. The charge decks take most of the time: at tt (design run of commit
cc450b3, one process) the three levels of the -40 C end took 5.0, 4.2 and 3.5 minutes, and the
rest of that end about 1.5 minutes, so a corner-supply point takes about 28 minutes on one
process, against about 6 minutes with the pump fit of the isolated detector and pump.
The bench exits non-zero when a simulation, a compile or a fit fails (a deck that stops, a
measurement out of its range, a log without its figures), after printing only what it has
measured by then.

| Figure | Meaning |
|---|---|
| `bw_min_mhz`, `bw_max_mhz` | loop bandwidth, 1/(2 pi tau) of the error's decay after a +5 ps reference period step, at every code with the lock point at `vl`, `vm` and `vh`, both temperature ends, lock points clipped to references of 200 to 300 MHz |
| `g_min`, `g_max`, `tfix_over_t_min`, `tfix_over_t_max` | the loop gain per cycle and T_fix/T over the same lock points |
| `ramp_unlocks`, `ramp_code_steps`, `ramp_err_max_ps` | tracking on, 250 MHz, -40 to 125 C in 200 us |
| `relock_a_us` ... `relock_e_us`, `relock_us` | fallback mode: vc forced to ground and to the supply for 50 ns, 250 to 200 and to 300 MHz, a 165 C step (both directions), worst of both temperature ends |
| `nofit_flagged` | 1 if references 10 % outside the line's reach raise `cal_fail` with `locked` low, at both ends |
| `coldstart_locked` | of the four cold starts (200 and 300 MHz, both ends), those that calibrate, acquire and lock without a restart (review DR-5, R2-1) |
| `conv_di_dvc_r_min`, `conv_di_dvc_r_max` | the slope of the current in the converter's resistor R over vc, times R, least and largest over the window (review FC-3) |
| `g_model_preset`, `tfix_over_t_preset`, `kt16_model_preset_ps_mv` | the model's g, T_fix/T and 16 K_T at the loop bench's preset: the code whose 4 GHz lock point lies nearest 0.475 vdd at the corner's own temperature, and that lock point |
| `ramp_start_from_trip_mv` | vc's distance at the ramp's start from the trip that the drift moves it toward |
| `ramp_vc_drift_mv`, `ramp_window_mv` | vc's change over the whole ramp, and the tracking window between the trips |
| `charge_slope_ua_lo_trip_cold` ... | dQ/de of each charge row by least squares over its errors within 0.05 T_out (the two nearest zero where fewer lie that close), in uA (fC/ps) |

The fit's own figures follow the table above at each temperature end (`_cold`, `_hot`):
T_fix at the fit codes (`tfix_ps_k0` and so on), the converter's floor current at vc = 0
(`conv_i0_ua`, the current of the diode that the cells mirror), the worst residual of the line
fit (`line_fit_resid_pct`, zero with two levels), and the model's line at `vl` and `vh` for
k = 0, 31 and 62 (`line_f_ghz_k0_vl` and so on), to compare with the line bench.
`ring_loaded_ratio_k31_vl` and its siblings give the ring's period on its own converter over its
period with `vbp` and `vbn` held at the converter's unloaded DC outputs, at each fitted point.

The static error of the transistor detector and pump, where the charge a cycle is zero, is
printed at each level of the charge table (`static_err_ps_lo_trip_cold`, `static_err_ps_vm_cold`
and so on, negative when the ring settles early), beside half the lock detector's threshold
at 4.8 GHz (`static_limit_ps`, tau_ratio T/8). `static_err_over_limit` is the worst of the four
at the trips over its limit, and must stay below 1 so that the tracker steps before `lock_err`
counts.

The whole table of lock points (k, edge, temperature, reference, vc, g, T_fix/T, bandwidth)
is written to `bandwidth_table.csv`, and each logic run leaves its trace (`*.trace`) in the
run folder. The bandwidth runs use the model alone with `pd_en` high, because the logic
plays no part in a locked loop's small-signal response.

The ramp starts in the logic's code-override mode, at the code whose lock point at -40 C
and 250 MHz lies nearest to a tenth of the tracking window (the comparators' trip points)
from the edge that this code's own drift moves vc toward, and it begins once the logic
reports lock. When no code locks that close to the edge, the start is the nearest one, and
the log names it with its distance from the trip. At tt the drift moves vc toward the low trip
and k = 0 locks 64 mV above it at -40 C, so the start cannot come nearer (design note 142). A relock time runs from the event to the first cycle after which
`locked` is high and \|e\| is below a quarter of the output period to the end of the run (at
least 64 cycles), so an event through which lock holds reads 0. A run that never gets there
prints the time to its end and says so in the log.

## Step responses for the loop bench

`scripts/modelfit.py` offers the model's side of the model_match row. From the loop bench
you call

    import modelfit
    r = modelfit.model_response(params, code, f_ref, temp, run_dir)

with `params` a parameter file fitted at the loop's corner (or a fit result made by
`modelfit.fit(corner, run_dir)` and written with `modelfit.write_params`), `code` the line
code, `f_ref` the reference in Hz, `temp` in C. The model starts in lock at that code and
reference, then takes a +10 ps reference period step and, in a second run, a +T_out/8 phase
step of one reference edge. It returns a dict with `tau_s` (the error's decay time constant
after the period step), `dvc_v` (the settled change of vc after it), `vc_excursion_v` (the
largest change of vc after the phase step) and `g`, the decay's own. It also returns
`g_preset` and `tfix_t_preset`, the loop gain 16 K_T dQ/de / C_f and T_fix/T of
`Params.loop_gain` at `code` and at the vc you give with `vc=` (the model's own lock point
without it), so that you can set the model's g at the loop bench's preset code and lock point
beside the transistors' g:

    r = modelfit.model_response(params, code, 250e6, temp, run_dir, vc=v_lock)
    print(f"g_model_preset = {r['g_preset']:.4g}")
