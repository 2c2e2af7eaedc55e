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
its next cycle starts from its own 16th edge, and the detector's up pulse is cut at half an
output period. The detector and pump move vc by

    dvc = (icp_up t_up - icp_dn t_dn) / C_f,  t_up = max(e, 0) + t_rst_up,  t_dn = max(-e, 0) + t_rst_dn

with icp_up, icp_dn, t_rst_up and t_rst_dn tables over vc. Because the pump is mirrored from
the converter, these currents carry the converter's shape (icp = alpha i(vc)). The dn reset
time absorbs the charge that the pump delivers at e = 0, so the static offset of the
detector and pump is kept. Where the pump leaks upward over a whole cycle (at vc = 0, where
its down current is under 1 uA) this makes t_rst_dn negative, which is expected.

The other blocks:

| Block | Model |
|---|---|
| presets | vc is set to `vm`, `vl` or `vh` at each reference edge while `preset` is not 00 (on transistors a preset settles with a time constant of up to about 14 ns, at ss and -40 C; a window trial parks 20 cycles, so its launch sees `vc` within 1 mV of the tap) |
| comparators | `vc_lo` rises below the low trip and falls above it plus the hysteresis; `vc_hi` the same at the high trip; each trip moves by its offset knob |
| lock detector | `lock_err` is high when pd_en is high and \|e\| > tau, tau = tau_ratio T / 4 (the replica follows code and bias, so tau follows T) |
| early | 1 when e + `t_early` < 0 at the reference edge: the 16th edge came first by at least the sampler's offset |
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
| `stop_ring(ns)` | task | stops the ring for a time: no edges, so no comparison, no pump charge and no `tc` toggle |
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
| `vdd`, `cf` | the corner's supply; C_f from the core netlist's `Cf` line at the corner's `cspread` |
| `r_conv` | the converter's resistor from its inner node to `vss`, at `rspread` |
| `vl`, `vm`, `vh` | operating point of `mdll_vref` |
| `cmp_lo_trip`, `cmp_lo_hyst`, `cmp_hi_trip`, `cmp_hi_hyst` | `mdll_vref` and two `mdll_cmp`, vc ramped slowly through each trip and back |
| `conv_vc`, `conv_i` | DC sweep of `mdll_v2i` (pump attached) from 0 to the supply, current of a copy of the diode whose drain follows `vbp`; the sweep also gives `vbp` and `vbn` for the unloaded ring deck and the lock detector's deck |
| `pump_vc`, `icp_up`, `icp_dn`, `t_rst_up`, `t_rst_dn` | `mdll_pfd`, `mdll_cp` and `mdll_v2i` with vc held at each of eight levels (one deck a level): 0 V, 0.05 vdd below `vlc`, `vlc`, `vl`, `vm`, `vh`, `vhc` and 0.05 vdd above `vhc`, so the table reaches past both comparator taps and the model's static error at the trips is the transistors' own. A level without an operating point is moved 5 mV toward `vm` and kept so in the table. Each deck gives the charge into vc over one reference cycle at e = -30, 0 and +30 ps: the slopes give the currents, the up pulse at e = 0 the reset time. The running ring lowers the pump's bias `ib` by 2 to 3 mV, so the decks at `vl` and `vh` run once more with `ib` held at its mean in the loaded ring's deck, and every level's currents are scaled by the ratio found there (interpolated in vc, held past the two levels; the bench prints both biases and the ratios) |
| `t_fix`, `k_line` | the ring on its own converter (mux, two cells, two banks, divider, detector and output buffer as loads, as in the line bench, with the divider counting), vc held at `vl` and then at `vh` (one run a level): the converter starts from its operating point (from 0 V with 30 ns for k = 0 where that does not converge), k = 0 runs 7.5 ns and k = 31 and 62 4.5 ns each, and three periods are measured at the end of each slot. T = T_fix + K/i(vc) through the two levels, with i the converter's unloaded current from the sweep. The same points run once more with `vbp` and `vbn` held at the unloaded DC outputs, for the loading ratio |
| `tau_ratio` | `mdll_lockdet` with its replica on code 31 and `vbp`, `vbn` at the converter's DC outputs at `vm`: after two clearing pairs, up first and dn \|e\| later, \|e\| stepped from 0.13 to 0.64 of the ring's period there in steps of 0.03, each trial after a clearing pair; tau is taken halfway between the last pair that left `lock_err` low and the first that raised it, over T/4 |
| `t_tc` | the loaded-ring decks with the divider counting: `tc`'s lag after a 16th rise (the first `fb` rise after `sel` rises) at k = 0 in each run's first slot, the mean of the two levels |
| `t_early` | `mdll_div16` (held, so `sel` is high) and `mdll_lockdet` with `fb` and `ref` from the fit's buffers, one `fb` rise a 1 ns reference period at 5 ps after to 40 ps before `ref` in steps of 3 ps: the offset is halfway between the latest rise read as early and the earliest read as late |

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

## Model bench

You run the model bench at one corner with

    signoff sim signoff/mdll.toml model --corner tt

or, outside sign-off, `python3 benches/model.py --corner tt [--vdd 0.665] [--out DIR]`. It
fits the blocks (two ngspice processes, one a temperature end), writes `params.txt` to its
run folder, compiles the model with the harnesses in `tb/modelbench/` and the logic, and
prints the figures below. One corner-supply point takes about 5.5 minutes on two cores
(design runs at the nominal supply of each corner: tt 5.3, ss 5.5 and ff 5.6 minutes), of
which the pump takes about 2.3 and the loaded ring 1.5 minutes a temperature end. With every
core of the machine busy it took 7.9 minutes (tt 0.665 V).
The bench exits non-zero when a simulation, a compile or a fit fails (a deck that stops, a
measurement out of its range, a log without its figures), after printing only what it has
measured by then.

| Figure | Meaning |
|---|---|
| `bw_min_mhz`, `bw_max_mhz` | loop bandwidth, 1/(2 pi tau) of the error's decay after a +5 ps reference period step, at every code with the lock point at `vl`, `vm` and `vh`, both temperature ends, lock points clipped to references of 200 to 300 MHz |
| `g_min`, `g_max`, `tfix_over_t_min`, `tfix_over_t_max` | the loop gain per cycle and T_fix/T over the same lock points |
| `ramp_unlocks`, `ramp_code_steps`, `ramp_err_max_ps` | tracking on, 250 MHz, -40 to 125 C in 200 us |
| `relock_a_us` ... `relock_h_us`, `relock_us` | fallback mode: vc forced to ground and to the supply for 50 ns, 250 to 200 and to 300 MHz, a 165 C step (both directions), then the ring stopped, vc forced to ground and vc forced to the supply for 200 ns each (the cause lasts into the search); worst of both temperature ends |
| `nofit_flagged` | 1 if references 10 % outside the line's reach raise `cal_fail` with `locked` low, at both ends |
| `coldstart_locked` | of the four cold starts (200 and 300 MHz, both ends), those that calibrate, acquire and lock without a restart (review DR-5, R2-1) |
| `conv_di_dvc_r_min`, `conv_di_dvc_r_max` | the slope of the current in the converter's resistor R over vc, times R, least and largest over the window (review FC-3) |
| `pump_mismatch_pct` | worst up/down mismatch of the pump over the window (review FC-4) |

The fit's own figures follow the table above at each temperature end (`_cold`, `_hot`):
T_fix at the fit codes (`tfix_ps_k0` and so on), the converter's floor current at vc = 0
(`conv_i0_ua`, the current of the diode that the cells mirror), the worst residual of the line
fit (`line_fit_resid_pct`, zero with two levels), and the model's line at `vl` and `vh` for
k = 0, 31 and 62 (`line_f_ghz_k0_vl` and so on), to compare with the line bench.
`ring_loaded_ratio_k31_vl` and its siblings give the ring's period on its own converter over its
period with `vbp` and `vbn` held at the converter's unloaded DC outputs, at each fitted point.

The static error of the transistor detector and pump, where the charge a cycle is zero, is
printed at both comparator taps (`static_err_ps_vlc`, `static_err_ps_vhc`, negative when the
ring settles early), beside half the lock detector's threshold at 4.8 GHz
(`static_limit_ps`, tau_ratio T/8). `static_err_over_limit` is the worst of the four over its
limit, and must stay below 1 so that the tracker steps before `lock_err` counts.

The whole table of lock points (k, edge, temperature, reference, vc, g, T_fix/T, bandwidth)
is written to `bandwidth_table.csv`, and each logic run leaves its trace (`*.trace`) in the
run folder. The bandwidth runs use the model alone with `pd_en` high, because the logic
plays no part in a locked loop's small-signal response.

The ramp starts in the logic's code-override mode, at the code whose lock point at -40 C
and 250 MHz lies nearest to a tenth of the tracking window (the comparators' trip points)
from the edge that this code's own drift moves vc toward, and it begins once the logic
reports lock. When no code locks that close to the edge, the start is the nearest one, and
the log names it. A relock time runs from the event to the first cycle after which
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
largest change of vc after the phase step) and `g`.
