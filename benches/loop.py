#!/usr/bin/env python3
"""Loop bench: the transistor MDLL with its logic in d_cosim, from a preset to lock and steps."""
import argparse
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
F_REF = 250e6
T_REF = 1.0 / F_REF
N_DIV = 16
T_OUT = T_REF / N_DIV
STEP = 5e-12
OFF = 1.3e-12             # keeps every source corner off the step grid
T0 = 1e-9 + OFF           # first rise of the reference source
EDGE = 20e-12

# schedule of the lock run, in reference cycles
N_LAUNCH = 10             # rising edge that launches the ring (override close, see the user guide)
N_ACQ = 16                # acquisition length written to the logic before the launch
N_ARMED = 8               # cycles after the end of acquisition before anything is judged
N_SETTLE = 36             # cycles after the launch before the judged window: 2.2 tau at ss
N_JUDGED = 16             # the spur's window, an even number of settled cycles
N_LOCK_MIN = 64           # least span of the lock decision, settling point to the end
N_PERIOD = 28             # cycles after the period step: lock then spans 64 cycles from the judged window
N_PHASE = 10              # cycles after the phase step
N_CODE = 10               # cycles after the code write
SETTLE_TOL = 0.25e-12     # settled: each two neighbouring cycles' mean error within this of the final
LOCK_TIMEOUT = 4 * 3600   # seconds; sign-off stops a slow run sooner by the bench's minutes
PERIOD_STEP = 10e-12
PHASE_STEP = T_OUT / 8
ERR_START = 10e-12        # phase error to settle from the preset (ring early)

SAVE = "v(ref) v(xcore.fb) v(xcore.x) v(ck_out) v(vc) v(lock_err) v(tc) i(vdd)"


def schedule():
    """Edge indices of the lock run's events, counted from the first reference rise."""
    s = {"launch": N_LAUNCH}
    s["judge"] = N_LAUNCH + N_SETTLE
    s["period"] = s["judge"] + N_JUDGED
    s["phase"] = s["period"] + N_PERIOD
    s["code"] = s["phase"] + N_PHASE
    s["end"] = s["code"] + N_CODE
    return s


def ref_times(s, with_steps=True):
    """Rising times of the reference source: the period step, then the phase step."""
    n = np.arange(s["end"] + 2)
    t = T0 + n * T_REF
    if with_steps:
        after = n > s["period"]
        t = t + np.where(after, (n - s["period"]) * PERIOD_STEP, 0.0)
        t = t + np.where(n >= s["phase"], PHASE_STEP, 0.0)
    return t


def ref_source(times, vdd):
    """PWL of the reference source: 50 % duty, each edge 20 ps from rail to rail."""
    pts = [(0.0, 0.0)]
    for i, r in enumerate(times):
        period = times[i + 1] - r if i + 1 < len(times) else T_REF
        fall = r + period / 2
        pts += [(r - EDGE / 2, 0.0), (r + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    body = " ".join(f"{t * 1e9:.6f}n {v:g}" for t, v in pts)
    return f"Vref ref_src 0 pwl({body})\n"


def reg_source():
    """d_source table: the reset pulse (the wrapper makes the register writes)."""
    return "0 1s\n3e-10 0s\n7e-10 1s\n"


def logic_models(c, vvp, regs):
    """Bridges at vdd/2 and 20 ps edges, the register table and the logic."""
    vdd = c["vdd"]
    return (f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)\n"
            f".model to_analog dac_bridge(out_low=0 out_high={vdd:g} out_undef=0 t_rise=20p t_fall=20p)\n"
            f".model to_stage dac_bridge(out_low={vdd:g} out_high=0 out_undef={vdd:g} t_rise=20p t_fall=20p)\n"
            f".model regs d_source(input_file=\"{regs}\")\n"
            f".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=1p\n")


def compile_logic(run_dir, code, step_edge=0, step_code=0):
    """Compile the logic and its wrapper with Icarus into the run folder.

    The wrapper writes mode, code and the acquisition length at edges 2, 3
    and 4, and step_code at step_edge: a d_source event while the ring runs can fall in a time step that
    ngspice then rejects, and Icarus cannot step back ("time reversal")."""
    out = run_dir / "loop_ctrl.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(out), "-P", f"loop_ctrl.CODE_RESET={code}",
           "-P", f"loop_ctrl.ACQ_LENGTH={N_ACQ}",
           "-P", f"loop_ctrl.STEP_EDGE={step_edge}", "-P", f"loop_ctrl.STEP_CODE={step_code}",
           str(HERE / "loop_ctrl.sv"), str(spice.ROOT / "rtl" / "mdll_ctrl.sv")]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0 or not out.exists():
        raise spice.SpiceError(f"iverilog failed: {(p.stdout + p.stderr).strip()[:400]}")
    return out.name


def control(tstop, save, tight):
    opts = "option method=trap klu rshunt=1e10 trtol=10"
    if tight:
        opts += f" {tight}"
    # keep only the vectors that are read
    return (f".control\n{opts}\nsave {save}\ntran {STEP * 1e12:g}p {tstop * 1e9:.4f}n uic\n"
            f"write loop.raw\nrusage traniter tranpoints trantime\n.endc\n.end\n")


def lock_run(c, out, code, step_code, vc0, s, tight, timeout, end=None):
    run_dir = spice.prepare(out / "lock", c, {"vc0": f"{vc0:.6f}"})
    vvp = compile_logic(run_dir, code, s["code"], step_code)
    (run_dir / "loop_regs.txt").write_text(reg_source())
    (run_dir / "loop_logic.spice").write_text(logic_models(c, vvp, "loop_regs.txt"))
    times = ref_times(s)
    (run_dir / "loop_ref.spice").write_text(ref_source(times, c["vdd"]))
    last = s["end"] if end is None else end
    tstop = times[last] + 0.6 * T_REF
    text = (HERE / "loop.sp").read_text() + control(tstop, SAVE, tight)
    start = time.time()
    log = spice.run(text, run_dir, "loop", timeout=timeout, niceness=0)
    minutes = (time.time() - start) / 60
    if "Simulation interrupted" in log or "tran simulation(s) aborted" in log:
        raise spice.SpiceError(f"ngspice stopped before the end (see {run_dir / 'loop.log'})")
    w = spice.read_raw(run_dir / "loop.raw")
    if w["time"][-1] < tstop * 0.999:
        raise spice.SpiceError(f"run ended at {w['time'][-1] * 1e9:.3f} ns of {tstop * 1e9:.3f} ns")
    return w, minutes


def preset_run(c, out, name, code, levels, cycles=3):
    """Open-loop run at one code with vc held at each level for a few cycles.

    Returns the free ring period at each level (median of the fb intervals
    that hold no reference edge, last two cycles of the level) and the taps."""
    launch = 2
    times = T0 + np.arange(launch + cycles * len(levels) + 2) * T_REF
    run_dir = spice.prepare(out / name, c, {"code": code, "t_rel": f"{times[launch] - 0.375 * T_REF:.6e}"})
    (run_dir / "loop_ref.spice").write_text(ref_source(times, c["vdd"]))
    pts = []
    for i, v in enumerate(levels):
        t_on = times[launch + i * cycles] - 0.5 * T_REF + OFF
        pts += [(t_on, v), (t_on + cycles * T_REF - 20e-12, v)]
    pts[0] = (0.0, levels[0])
    (run_dir / "loop_vc.spice").write_text(
        "Vvc vc 0 pwl(" + " ".join(f"{t * 1e9:.6f}n {v:.5f}" for t, v in pts) + ")\n")
    tstop = times[launch + cycles * len(levels)] - 0.1 * T_REF
    save = "v(ref) v(xcore.fb) v(xcore.vl) v(xcore.vm) v(xcore.vh)"
    spice.run((HERE / "loop_preset.sp").read_text() + control(tstop, save, ""), run_dir, name, niceness=0)
    w = spice.read_raw(run_dir / "loop.raw")
    t, vdd = w["time"], c["vdd"]
    ref = measure.crossings(t, w["v(ref)"], vdd / 2)
    fb = measure.crossings(t, w["v(xcore.fb)"], vdd / 2)
    periods = []
    for i in range(len(levels)):
        lo = times[launch + i * cycles + cycles - 2]
        hi = times[launch + i * cycles + cycles]
        e = fb[(fb > lo) & (fb < hi)]
        d = np.diff(e)
        keep = [k for k in range(d.size) if not np.any((ref > e[k]) & (ref <= e[k + 1]))]
        if len(keep) < 4:
            raise spice.SpiceError(f"{name}: {len(keep)} free ring cycles at vc = {levels[i]:.3f} V")
        periods.append(float(np.median(d[keep])))
    taps = {k: float(np.median(w[f"v(xcore.{k})"][t > times[launch]])) for k in ("vl", "vm", "vh")}
    return np.array(periods), taps


def code_search(c, out, codes, levels):
    """Free period of the ring on its own converter, with the core's loads, at each code and level.

    One short deck a level (the model fit's loaded-ring deck at this corner's temperature), so
    the search costs about a tenth of the whole-core runs that it replaces."""
    import modelfit
    cells = modelfit.subckts(modelfit.netlist_text())
    run_dir = spice.prepare(out / "preset_codes", c)
    periods = {k: [] for k in codes}
    for n, v in enumerate(levels):
        name = f"ring_{n}"
        try:
            log = modelfit.run_deck(modelfit.deck_ring_loaded(cells, c["temp"], v, codes=codes),
                                    run_dir, name, c["temp"])
        except spice.SpiceError:
            # start from 0 V where the operating point does not converge
            if "operating point" not in (run_dir / f"{name}.log").read_text():
                raise
            log = modelfit.run_deck(modelfit.deck_ring_loaded(cells, c["temp"], v, codes=codes, uic=True),
                                    run_dir, name, c["temp"])
        rec = modelfit.records(log, "ringl")
        for k in codes:
            r = rec.get(str(k))
            if r is None or len(r) != 2 or not 0 < r[0] < 2e-9 or r[1] > 0:
                raise spice.SpiceError(f"code search: no free period for k = {k} at vc = {v:.4f} V ({r})")
            periods[k].append(r[0])
    return {k: np.array(p) for k, p in periods.items()}


def find_preset(c, out, say):
    """Line code and control voltage for 4 GHz with the lock point inside vl..vh."""
    vdd = c["vdd"]
    # code: the ring on its converter at three levels about vm (0.475 vdd, a fixed tap fraction)
    levels = [0.40 * vdd, 0.475 * vdd, 0.55 * vdd]
    codes = (16, 48)
    per = code_search(c, out, codes, levels)
    for k in codes:
        say("  code search k %2d: T_out %s ps at vc %s V (ring on its converter)"
            % (k, " ".join(f"{x * 1e12:.1f}" for x in per[k]), " ".join(f"{v:.3f}" for v in levels)))
    mid = [float(per[k][1]) for k in codes]
    slope = (mid[1] - mid[0]) / (codes[1] - codes[0])
    code = int(round(codes[0] + (T_OUT - mid[0]) / slope))
    code = min(max(code, 0), 62)
    # then the lock point at that code, from the whole core at four levels around the estimate
    frac = (code - codes[0]) / (codes[1] - codes[0])
    est = per[codes[0]] + frac * (per[codes[1]] - per[codes[0]])
    v_est = float(np.interp(-T_OUT, -est, levels))
    fine = [v_est + d for d in (-0.03, -0.01, 0.01, 0.03)]
    p, taps = preset_run(c, out, f"preset_k{code}", code, fine)
    say("  preset k %2d: T_out %s ps at vc %s V (whole core)" % (code, " ".join(f"{x * 1e12:.2f}" for x in p),
                                                             " ".join(f"{v:.3f}" for v in fine)))
    fit = np.polyfit(fine, p, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, T_OUT])) if abs(r.imag) < 1e-9]
    roots = [r for r in roots if fine[0] - 0.1 <= r <= fine[-1] + 0.1]
    if not roots:
        raise spice.SpiceError(f"no lock point for 4 GHz near k = {code}")
    v_lock = min(roots, key=lambda r: abs(r - v_est))
    k_t = abs(np.polyval(np.polyder(fit), v_lock))          # s per V of one output period
    vc0 = v_lock + ERR_START / (N_DIV * k_t)
    return code, v_lock, vc0, k_t, taps


def read_flags(path, cycles):
    """locked, lol and armed of each reference cycle, from the wrapper's log."""
    try:
        rows = np.loadtxt(path, dtype=int, ndmin=2)
    except (OSError, ValueError) as exc:
        raise measure.MeasureError(f"no readable flag log {path}: {exc}") from exc
    if rows.shape[1] != 4:
        raise measure.MeasureError(f"{path}: {rows.shape[1]} columns, 4 expected")
    flags = np.full((cycles, 3), -1)
    for edge, *values in rows:
        if 0 <= edge < cycles:
            flags[edge] = values
    if np.any(flags < 0) or np.any(flags > 1):
        missing = np.where(np.any((flags < 0) | (flags > 1), axis=1))[0]
        raise measure.MeasureError(f"{path}: no or bad flags for cycles {missing[:5].tolist()}")
    return flags.astype(bool).T


def per_cycle(c, w, s, flag_log):
    """One row a reference edge: time, timing error, lock_err, locked, lol, armed, vc."""
    vdd, t = c["vdd"], w["time"]
    planned = ref_times(s)[:s["end"] + 1]
    ref = measure.crossings(t, w["v(ref)"], vdd / 2)
    idx = np.array([np.argmin(np.abs(ref - p)) for p in planned])
    tr = ref[idx]
    if np.any(np.abs(tr - planned) > 0.2 * T_OUT):
        raise spice.SpiceError("reference edges at the core do not follow the source")
    fb = measure.crossings(t, w["v(xcore.fb)"], vdd / 2)
    err = measure.edge_errors(tr, fb, T_OUT)
    mid = tr + 0.5 * T_REF
    lock_err = np.interp(mid, t, w["v(lock_err)"]) > vdd / 2
    locked, lol, armed = read_flags(flag_log, s["end"] + 1)
    vc = np.interp(mid, t, w["v(vc)"])
    return tr, err, lock_err, locked, lol, armed, vc


def analyse(c, w, s, cycles):
    vdd, t = c["vdd"], w["time"]
    tr, err, lock_err, locked, lol, armed, vc = cycles
    figs, info = {}, {}
    j0, j1 = s["judge"], s["judge"] + N_JUDGED
    end = s["end"] + 1

    # end of acquisition: the rules must be armed well before the judged window
    on = np.where(armed[s["launch"]:])[0]
    if not on.size:
        raise measure.MeasureError("acquisition never ended")
    acq_end = s["launch"] + int(on[0])
    info["acq_end_cycle"] = acq_end
    info["lol_after_acq_cycles"] = int(lol[acq_end:end].sum())
    print(f"acquisition ended at cycle {acq_end}; lol high in {info['lol_after_acq_cycles']} "
          f"of the {end - acq_end} cycles after it", flush=True)
    if acq_end + N_ARMED > j0:
        raise measure.MeasureError(f"acquisition ended at cycle {acq_end}, less than {N_ARMED} "
                                   f"cycles before the judged window at {j0}")

    # settling point, checked against the fixed schedule
    # The run's own cycle-to-cycle wander (about +-0.5 ps at tt with the 5 ps step) can keep
    # the neighbours' means outside 0.25 ps for good. The bench then says so, prints
    # settled = 0 and the wander, and judges lock from the judged window on; the shortfall
    # stands on signoff/pending (loop-settling).
    first = s["launch"] + 1
    pairs = 0.5 * (err[j0:j1 - 1] + err[j0 + 1:j1])
    info["settle_spread_ps"] = float(np.max(np.abs(pairs - np.mean(err[j0:j1])))) * 1e12
    try:
        settle = first + measure.settling_point(err[first:j1], N_JUDGED, SETTLE_TOL)
        info["settled"] = int(settle <= j0)
    except measure.MeasureError as exc:
        print(f"settling: {exc}", flush=True)
        settle, info["settled"] = j0, 0
    if not info["settled"]:
        print(f"settling: the neighbours' mean error is not within {SETTLE_TOL * 1e12:.2f} ps of its "
              f"final value by cycle {j0} (largest {info['settle_spread_ps']:.2f} ps in the judged "
              f"window); lock is judged from cycle {j0}", flush=True)
        settle = j0
    info["settle_cycle"] = settle
    print(f"error settled at cycle {settle}; judged window {j0} to {j1 - 1}", flush=True)
    if end - settle < N_LOCK_MIN:
        raise measure.MeasureError(f"lock span of {end - settle} cycles, under {N_LOCK_MIN}")

    # lock from the settling point to the end, through the steps
    figs["locked"] = measure.lock_decision(err[settle:end], lock_err[settle:end],
                                           locked[settle:end], T_OUT)
    up = np.where(locked)[0]
    info["locked_rise_cycle"] = int(up[0] - s["launch"]) if up.size else -1
    info["lock_judged_cycles"] = end - settle

    # spur and power over the same cycles
    ck = measure.crossings(t, w["v(ck_out)"], vdd / 2)
    ck_j = ck[(ck >= tr[j0]) & (ck < tr[j1])]
    try:
        figs["spur_dbc"], f_out = measure.spur_dbc(ck_j, N_DIV, N_JUDGED)
        info["spur_half_dbc"] = measure.half_spur_dbc(ck_j, N_DIV, N_JUDGED)
    except measure.MeasureError as exc:
        print(f"spur: {exc}")
        figs["spur_dbc"], f_out = float("nan"), 1 / T_OUT
        info["spur_half_dbc"] = float("nan")
    sel = (t >= tr[j0]) & (t <= tr[j1])
    figs["power_mw"] = -np.trapezoid(w["i(vdd)"][sel], t[sel]) / (tr[j1] - tr[j0]) * vdd * 1e3
    info["f_out_ghz"] = f_out * 1e-9
    info["edges_judged"] = ck_j.size

    # static error: at the detector's inputs, at x, and the output's sawtooth step
    refs = tr[j0 + 1:j1]
    x_fall = measure.crossings(t, w["v(xcore.x)"], vdd / 2, rising=False)
    fb = measure.crossings(t, w["v(xcore.fb)"], vdd / 2)
    info["err_static_ps"] = float(np.mean(err[j0:j1])) * 1e12
    info["err_settled_max_ps"] = float(np.max(np.abs(err[j0:j1]))) * 1e12
    try:
        info["err_x_ps"] = float(np.mean(measure.injected_displacement(x_fall, refs, N_DIV))) * 1e12
        out_step = float(np.mean(measure.injected_displacement(ck, refs, N_DIV, offset=T_OUT / 2)))
        even = measure.without_injection(ck_j, refs, N_DIV, offset=T_OUT / 2)
        info["spur_free_cycles_dbc"] = measure.spur_dbc(even, N_DIV, N_JUDGED)[0]
    except measure.MeasureError as exc:
        print(f"injected edge: {exc}")
        info["err_x_ps"] = out_step = info["spur_free_cycles_dbc"] = float("nan")
    info["out_step_ps"] = out_step * 1e12
    info["spur_from_detector_dbc"] = measure.sawtooth_spur_dbc(f_out, info["err_static_ps"] * 1e-12)
    info["spur_from_out_step_dbc"] = measure.sawtooth_spur_dbc(f_out, out_step)

    # free cycles of the ring with ref high and with ref low (FC-1)
    gaps = np.diff(fb)
    mids = 0.5 * (fb[:-1] + fb[1:])
    inj = np.zeros(gaps.size, bool)
    for r in tr:
        inj |= (fb[:-1] <= r + T_OUT / 2) & (fb[1:] > r - T_OUT / 2)
    keep = (mids > tr[j0]) & (mids < tr[j1]) & ~inj
    ref_high = np.interp(mids, t, w["v(ref)"]) > vdd / 2
    info["free_ref_high_ps"] = float(np.mean(gaps[keep & ref_high])) * 1e12
    info["free_ref_low_ps"] = float(np.mean(gaps[keep & ~ref_high])) * 1e12

    # tc's lag after ref's rise in lock (R2-2)
    tcs = np.sort(np.concatenate([measure.crossings(t, w["v(tc)"], vdd / 2, True),
                                  measure.crossings(t, w["v(tc)"], vdd / 2, False)]))
    lags = []
    for i in range(j0, j1):
        # skip cycles out of lock or without a ring edge
        if lol[i] or np.isnan(err[i]):
            continue
        r = tr[i]
        near = tcs[(tcs > r - T_REF / 2) & (tcs < r + T_REF / 2)]
        if near.size:
            lags.append(near[np.argmin(np.abs(near - r))] - r)
    info["tc_lag_ps"] = float(np.mean(lags)) * 1e12 if lags else float("nan")

    info.update(step_figures(s, err, vc, lock_err, locked, lol))
    return figs, info


def step_figures(s, err, vc, lock_err, locked, lol):
    """Period, phase and code steps; a figure whose fit fails is left as NaN and said."""
    info = {}
    p0, p1 = s["period"] + 1, s["phase"]
    q0, q1 = s["phase"], s["code"]
    # a loss of lock (or a cycle with no ring edge) ends the usable part of the steps
    broken = np.where(lol[p0:] | np.isnan(err[p0:]))[0]
    stop = p0 + int(broken[0]) if broken.size else s["end"]
    if stop < s["end"]:
        print(f"steps: lock lost at edge {stop}; the figures after it are left out")
    p1, q1 = min(p1, stop), min(q1, stop)
    try:
        # the error returns to its level ahead of the step, as the model's decay assumes
        ahead = float(np.mean(err[s["judge"]:s["period"]]))
        tau, _, _ = measure.decay_fit(err[p0:p1], sign=-1, settled=ahead)
        info["period_err_first_ps"] = float(err[p0]) * 1e12
        info["period_tau_cycles"] = tau
        info["period_tau_ns"] = tau * (T_REF + PERIOD_STEP) * 1e9
    except measure.MeasureError as exc:
        print(f"period step, error decay: {exc}")
        info["period_tau_ns"] = float("nan")
    try:
        base = float(np.mean(vc[p0 - 8:p0]))
        vtau, v_inf, v_amp = measure.decay_fit(vc[p0:p1], sign=1)
        info["period_vc_change_mv"] = (v_inf - base) * 1e3
        info["period_vc_tau_cycles"] = vtau
        # phase step: vc's excursion against the period step's fitted settling
        n = np.arange(q0 - p0, q1 - p0)
        dev = vc[q0:q1] - (v_inf + v_amp * np.exp(-n / vtau))
        info["phase_err_first_ps"] = float(err[q0]) * 1e12
        info["phase_vc_excursion_mv"] = float(dev[np.argmax(np.abs(dev))]) * 1e3 if dev.size else float("nan")
    except measure.MeasureError as exc:
        print(f"period step, vc settling: {exc}")
        info["period_vc_change_mv"] = info["phase_vc_excursion_mv"] = float("nan")

    # one-LSB code step written while locked (DR-4)
    c0, c1 = s["code"], s["end"]
    after = err[c0:c1]
    if stop <= c0 or np.all(np.isnan(after)):
        info["code_step_err_max_ps"] = float("nan")
    else:
        k = int(np.nanargmax(np.abs(after)))
        info["code_step_err_max_ps"] = float(after[k]) * 1e12
        info["code_step_cycle"] = k
    info["code_step_lock_kept"] = int(bool(locked[c0:c1].all()) and not lock_err[c0:c1].any()
                                      and not np.isnan(after).any())
    return info


def plot(tr, err, vc, w, s, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.0, 4.2), dpi=100, sharex=True)
    a1.plot(w["time"] * 1e9, w["v(vc)"], lw=0.8)
    a1.set_ylabel("vc (V)")
    a1.set_title(title, fontsize=9)
    a2.plot(tr * 1e9, err * 1e12, ".", ms=3)
    for sign in (1, -1):
        a2.axhline(sign * T_OUT / 4 * 1e12, color="r", lw=0.6, ls="--")
    for key, label in (("judge", "judged"), ("period", "+10 ps period"), ("phase", "+T/8 phase"),
                       ("code", "code +1")):
        for ax in (a1, a2):
            ax.axvline(tr[s[key]] * 1e9, color="0.6", lw=0.6)
        a2.text(tr[s[key]] * 1e9, T_OUT / 4 * 1e12 * 0.8, " " + label, fontsize=7)
    a2.set_ylabel("timing error (ps)")
    a2.set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def model_side(c, out, code, say):
    """The same steps on the model fitted at this corner: parts (a) ns, (b) mV, (c) mV."""
    import modelfit
    run_dir = out / "model"
    say("model: fit of the blocks at this corner (both temperature ends), one ngspice process")
    result = modelfit.fit(c, run_dir, say=say, jobs=1)
    params = modelfit.write_params(result, run_dir / "params.txt",
                                   "generated by benches/loop.py with scripts/modelfit.py")
    r = modelfit.model_response(params, code, F_REF, c["temp"], run_dir)
    say(f"model: g = {r['g']:.4f} at code {code}, {c['temp']:g} C")
    return {"a": r["tau_s"] * 1e9, "b": r["dvc_v"] * 1e3, "c": r["vc_excursion_v"] * 1e3}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--out")
    ap.add_argument("--code", type=int, help="skip the preset search: line code (design work only)")
    ap.add_argument("--vc", type=float, help="with --code: the lock point's vc in V")
    ap.add_argument("--step", type=float, help="largest time step of the preset and lock runs in ps "
                    "(design work only; the bench keeps 5 ps)")
    ap.add_argument("--tight", default="", help="extra ngspice options of the lock run (reltol=2e-4 costs 16 %%)")
    ap.add_argument("--reread", action="store_true", help="analyse the lock run already in the run folder")
    a = ap.parse_args()
    if a.step:
        global STEP
        STEP = a.step * 1e-12
    c = spice.env_corner() or spice.corner(a.corner, a.temp)
    tag = f"{c['name']}_{c['temp']:g}"
    out = Path(a.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / f"loop_{tag}")
    out.mkdir(parents=True, exist_ok=True)
    say = lambda text: print(text, flush=True)  # noqa: E731
    start = time.time()
    s = schedule()
    say(f"loop bench at corner {c['name']}, {c['temp']:g} C, vdd {c['vdd']} V, reference 250 MHz")
    try:
        if a.reread:
            pre = json.loads((out / "preset.json").read_text())
            code, v_lock, vc0, k_t, taps = pre["code"], pre["v_lock"], pre["vc0"], pre["k_t"], pre["taps"]
        elif a.code is None:
            say("preset: the ring on its converter at codes 16 and 48, then the whole core open loop at the chosen code")
            code, v_lock, vc0, k_t, taps = find_preset(c, out, say)
        else:
            say(f"preset given by hand: code {a.code}, lock point {a.vc} V (not for sign-off)")
            code, v_lock, k_t, taps = a.code, a.vc, 0.5e-12 / 1e-3, None
            vc0 = v_lock + ERR_START / (N_DIV * k_t)
        if taps and not taps["vl"] < v_lock < taps["vh"]:
            raise spice.SpiceError(f"lock point {v_lock:.4f} V outside the window "
                                   f"{taps['vl']:.4f}..{taps['vh']:.4f} V")
        step_code = code + 1 if code < 62 else code - 1
        say(f"preset: code {code}, lock point {v_lock:.4f} V, start at vc = {vc0:.4f} V "
            f"(about {ERR_START * 1e12:.0f} ps early); code step to {step_code} at cycle {s['code']}")
        say(f"lock run: {s['end'] + 1} reference cycles, logic in d_cosim (override, tracking on, "
            f"acquisition {N_ACQ} cycles); judged window from cycle {s['judge']}, period step at "
            f"{s['period']}, phase step at {s['phase']}")
        (out / "preset.json").write_text(json.dumps({"code": code, "v_lock": v_lock, "vc0": vc0,
                                                     "k_t": k_t, "taps": taps}))
        if a.reread:
            w = spice.read_raw(out / "lock" / "loop.raw")
        else:
            w, minutes = lock_run(c, out, code, step_code, vc0, s, a.tight, LOCK_TIMEOUT)
            say(f"lock run: {minutes:.1f} minutes")
        cycles = per_cycle(c, w, s, out / "lock" / "loop_flags.txt")
        tr, err, vc = cycles[0], cycles[1], cycles[-1]
        np.savetxt(out / "lock_cycles.csv", np.column_stack([tr, err, vc, *cycles[2:6]]), delimiter=",",
                   header="t_ref_s,timing_error_s,vc_v,lock_err,locked,lol,armed")
        figs, info = analyse(c, w, s, cycles)
    except (spice.SpiceError, measure.MeasureError) as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    # fit the model after the lock run, so that the bench holds one simulator process
    model, model_fail = None, None
    try:
        model = model_side(c, out, code, say)
    except Exception as exc:  # a failed fit or model run leaves the row unmeasured
        model_fail = f"{type(exc).__name__}: {exc}"

    print(f"preset_code = {code}")
    print(f"preset_vc_lock_v = {v_lock:.5f}")
    print(f"preset_vc_start_v = {vc0:.5f}")
    for name, value in list(figs.items()) + list(info.items()):
        if isinstance(value, float) and math.isnan(value):
            print(f"{name}: not measured in this run")
        else:
            print(f"{name} = {value:.5g}")
    parts = {"a": info["period_tau_ns"], "b": info["period_vc_change_mv"], "c": info["phase_vc_excursion_mv"]}
    if model is None:
        print(f"model_err_pct: not measured, the model side failed ({model_fail})")
    elif any(math.isnan(v) for v in parts.values()):
        print("model_err_pct: not measured, a transistor part is missing")
    else:
        worst, part, rel = measure.model_error(parts, model)
        for key in "abc":
            print(f"model_{key} = {model[key]:.5g}")
            print(f"model_err_{key}_pct = {rel[key]:.4g}")
        print(f"model_err_pct = {worst:.4g}")
    plot(tr, err, vc, w, s, out / f"loop_{tag}.png",
         f"Lamtic lock transient, {c['name']} {c['temp']:g} C, code {code} (loop bench, transistors)")
    print(f"bench_minutes = {(time.time() - start) / 60:.1f}")
    if model_fail:
        print(f"FAILED: model side: {model_fail}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
