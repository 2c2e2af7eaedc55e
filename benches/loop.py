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
STEP = 2.5e-12
OFF = 1.3e-12             # keeps every source corner off the step grid
T0 = 1e-9 + OFF           # first rise of the reference source
EDGE = 20e-12

# schedule of the lock run, in reference cycles
N_LAUNCH = 10             # rising edge that launches the ring (override close, see the user guide)
N_ACQ = 16                # acquisition length written to the logic before the launch
N_ARMED = 8               # cycles after the end of acquisition before anything is judged
N_SETTLE = 30             # cycles after the launch before the judged window: 1.9 tau at ss
N_JUDGED = 16             # the spur's window, an even number of settled cycles
N_LOCK_MIN = 64           # least span of the lock decision, settling point to the end
N_PHASE = 10              # cycles after the phase step
N_PERIOD = 28             # cycles after the period step
N_CODE = 10               # cycles after the code write: lock then spans 65 cycles from the judged window
SETTLE_TOL = 0.25e-12     # settled: each two neighbouring cycles' mean error within this of the final
LOCK_TIMEOUT = 4 * 3600   # seconds; sign-off stops a slow run sooner by the bench's minutes
PERIOD_STEP = 10e-12
PHASE_STEP = T_OUT / 8

# preset: levels and the balance run, each read once it is steady
LEVEL_STEPS = (0.015, 0.009, 0.003, -0.003)  # vc levels about the estimate, fastest first
LEVEL_CYCLES = (5, 3, 3, 3)             # cycles at each vc level, the first one holds the launch
PERIOD_AGREE = 0.02e-12                 # free periods of successive cycles agree within this
BALANCE_OFFSETS = (12e-12, 0.0, -12e-12)  # reference period offsets of the balance run
BALANCE_CYCLES = (6, 4, 4)              # cycles at each offset, the first one holds the launch
ERR_AGREE = 0.1e-12                     # errors of successive cycles agree within this
STEADY_COUNT = 2                        # successive cycles that must agree
LAUNCH_CYCLES = 2                       # cycles after the launch at which the launch run reads vc

SAVE = "v(ref) v(xcore.fb) v(xcore.x) v(ck_out) v(vc) v(lock_err) v(tc) i(vdd)"


def schedule():
    """Edge indices of the lock run's events, counted from the first reference rise."""
    s = {"launch": N_LAUNCH}
    s["judge"] = N_LAUNCH + N_SETTLE
    s["phase"] = s["judge"] + N_JUDGED
    s["period"] = s["phase"] + N_PHASE
    s["code"] = s["period"] + N_PERIOD
    s["end"] = s["code"] + N_CODE
    return s


def ref_times(s, with_steps=True):
    """Rising times of the reference source: the phase step, then the period step."""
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


def lock_run(c, out, code, step_code, vc0, s, tight, timeout, end=None, name="lock"):
    run_dir = spice.prepare(out / name, c, {"vc0": f"{vc0:.6f}"})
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


def free_periods(ref, fb, lo, hi):
    """Median of the fb intervals between lo and hi that hold no reference edge, or None.

    A ring too slow for 16 cycles a reference period stalls every other cycle at
    the far levels, and those cycles hold fewer than four free intervals."""
    e = fb[(fb > lo) & (fb < hi)]
    d = np.diff(e)
    keep = [k for k in range(d.size) if not np.any((ref > e[k]) & (ref <= e[k + 1]))]
    return float(np.median(d[keep])) if len(keep) >= 4 else None


def steady_mean(values, tol, what, say):
    """Mean from the first steady cycle to the end of a level; the last cycles if never steady."""
    i = measure.steady_read(values, tol, STEADY_COUNT)
    if i is None:
        say(f"  {what}: never steady (successive cycles differ by up to "
            f"{np.max(np.abs(np.diff(values))) * 1e12:.3f} ps), read from its last cycle")
        return float(values[-1]), None
    return float(np.mean(values[i - STEADY_COUNT + 1:])), i + 1


def launch_shift(c, out, code, step_code, vc0, s, tight):
    """Move of vc from its initial value to two cycles after the launch, in the lock deck itself.

    The uic start and the first comparisons after the launch move vc by about a millivolt
    (ss: +0.6 mV at 0 ns, -1.8 mV at the first comparison), which the loop would then take
    three time constants to undo. The lock run's initial vc is set that much the other way."""
    w, _ = lock_run(c, out, code, step_code, vc0, s, tight, 3600, end=N_LAUNCH + LAUNCH_CYCLES, name="launch")
    t_read = ref_times(s)[N_LAUNCH + LAUNCH_CYCLES] + 0.5 * T_REF
    return float(np.interp(t_read, w["time"], w["v(vc)"])) - vc0


def preset_run(c, out, name, code, levels, say):
    """Open-loop run at one code with vc held at each level, pd_en low.

    Returns the free ring period at each level, read once the free periods of
    successive reference cycles agree, and the taps."""
    launch = 2
    cycles = list(LEVEL_CYCLES[:len(levels)])
    first = launch + np.concatenate([[0], np.cumsum(cycles)]).astype(int)
    times = T0 + np.arange(first[-1] + 2) * T_REF
    run_dir = spice.prepare(out / name, c, {"code": code, "t_rel": f"{times[launch] - 0.375 * T_REF:.6e}",
                                            "pd_en": 0, "t_pden": "1"})
    (run_dir / "loop_ref.spice").write_text(ref_source(times, c["vdd"]))
    pts = []
    for i, v in enumerate(levels):
        t_on = times[first[i]] - 0.5 * T_REF + OFF
        pts += [(t_on, v), (times[first[i + 1]] - 0.5 * T_REF + OFF - 20e-12, v)]
    pts[0] = (0.0, levels[0])
    (run_dir / "loop_vc.spice").write_text(
        "Vvc vc 0 pwl(" + " ".join(f"{t * 1e9:.6f}n {v:.5f}" for t, v in pts) + ")\n")
    tstop = times[first[-1]] - 0.1 * T_REF
    save = "v(ref) v(xcore.fb) v(xcore.vl) v(xcore.vm) v(xcore.vh)"
    spice.run((HERE / "loop_preset.sp").read_text() + control(tstop, save, ""), run_dir, name, niceness=0)
    w = spice.read_raw(run_dir / "loop.raw")
    t, vdd = w["time"], c["vdd"]
    ref = measure.crossings(t, w["v(ref)"], vdd / 2)
    fb = measure.crossings(t, w["v(xcore.fb)"], vdd / 2)
    periods, steady = [], []
    for i, v in enumerate(levels):
        # each cycle from one vc step boundary to the next, so that no cycle holds the next level
        per = [free_periods(ref, fb, times[n] - 0.5 * T_REF + OFF, min(times[n + 1] - 0.5 * T_REF, tstop))
               for n in range(first[i], first[i + 1])]
        # the first level's first cycle is half parked; leave out a level where the ring stalls
        if i == 0 and per[0] is None:
            per = per[1:]
        if any(x is None for x in per):
            say(f"  level {v:.4f} V: the ring stalls in {sum(x is None for x in per)} of {len(per)} cycles "
                f"(too slow to fit 16 cycles), level left out")
            periods.append(float("nan"))
            steady.append(None)
            continue
        value, at = steady_mean(np.array(per), PERIOD_AGREE, f"level {v:.4f} V", say)
        periods.append(value)
        steady.append(at)
    taps = {k: float(np.median(w[f"v(xcore.{k})"][t > times[launch]])) for k in ("vl", "vm", "vh")}
    return np.array(periods), taps, steady


def balance_run(c, out, code, v_lock, say):
    """Open-loop run at the lock point with pd_en high, at each reference period offset.

    Each offset moves every cycle's error by minus itself, because the ring is
    re-aligned at every reference edge. The pump's charge a cycle flows into the
    vc source; the error of zero net charge is the loop's static error."""
    launch = 4
    period = [T_REF] * (launch + 1)
    segments = []
    for d, n in zip(BALANCE_OFFSETS, BALANCE_CYCLES):
        segments.append((len(period), len(period) + n, d))
        period += [T_REF + d] * n
    times = T0 + np.concatenate([[0.0], np.cumsum(period[1:])])
    times = np.append(times, times[-1] + T_REF)
    t_pden = times[launch] + 0.5 * T_REF + OFF
    run_dir = spice.prepare(out / "preset_balance", c, {
        "code": code, "t_rel": f"{times[launch] - 0.375 * T_REF:.6e}", "pd_en": 1, "t_pden": f"{t_pden:.6e}"})
    (run_dir / "loop_ref.spice").write_text(ref_source(times, c["vdd"]))
    (run_dir / "loop_vc.spice").write_text(f"Vvc vc 0 {v_lock:.6f}\n")
    last = segments[-1][1] - 1
    tstop = times[last] + 0.6 * T_REF
    spice.run((HERE / "loop_preset.sp").read_text() + control(tstop, "v(ref) v(xcore.fb) i(vvc)", ""),
              run_dir, "preset_balance", niceness=0)
    w = spice.read_raw(run_dir / "loop.raw")
    t, vdd = w["time"], c["vdd"]
    ref = measure.crossings(t, w["v(ref)"], vdd / 2)
    tr = ref[[int(np.argmin(np.abs(ref - p))) for p in times[:last + 1]]]
    if np.any(np.abs(tr - times[:last + 1]) > 0.2 * T_OUT):
        raise spice.SpiceError("balance run: reference edges at the core do not follow the source")
    fb = measure.crossings(t, w["v(xcore.fb)"], vdd / 2)
    err = measure.edge_errors(tr, fb, T_OUT)
    charge = np.full(tr.size, np.nan)
    charge[launch + 1:] = measure.cycle_charge(t, w["i(vvc)"], tr[launch + 1:], T_REF)
    errs, charges, steady = [], [], []
    err_lock = None
    for lo, hi, d in segments:
        # the ring's first cycles after the launch can miss an edge: read after the last miss
        miss = np.where(np.isnan(err[lo:hi]))[0]
        if miss.size:
            lo += int(miss[-1]) + 1
        if hi - lo < STEADY_COUNT:
            raise spice.SpiceError(f"balance run: under {STEADY_COUNT} cycles with a ring edge at offset "
                                   f"{d * 1e12:+.0f} ps")
        e, q = err[lo:hi], charge[lo:hi]
        value, i = steady_mean(e, ERR_AGREE, f"balance offset {d * 1e12:+.0f} ps", say)
        n0 = hi - lo - STEADY_COUNT if i is None else i - STEADY_COUNT
        errs.append(value)
        charges.append(float(np.mean(q[n0:])))
        steady.append(i)
        if d == 0:
            err_lock = value
        say(f"  balance offset {d * 1e12:+.0f} ps: error {value * 1e12:+.3f} ps, charge "
            f"{charges[-1] * 1e15:+.4f} fC a cycle (" + ("never steady" if i is None else f"steady after {i}")
            + f" of {hi - lo} cycles)")
    e_bal = measure.balance_error(errs, charges)
    slope = np.polyfit(errs, charges, 1)[0]
    return {"err_lock": err_lock, "err_balance": e_bal, "charge_per_ps": float(slope) * 1e-12,
            "steady": steady, "errors": errs, "charges": charges}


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
    fine = [v_est + d for d in LEVEL_STEPS]
    p, taps, steady = preset_run(c, out, f"preset_k{code}", code, fine, say)
    say("  preset k %2d: T_out %s ps at vc %s V (whole core)" % (code, " ".join(f"{x * 1e12:.2f}" for x in p),
                                                             " ".join(f"{v:.4f}" for v in fine)))
    good = np.isfinite(p)
    if good.sum() < 3:
        raise spice.SpiceError(f"preset: {good.sum()} usable levels of {len(fine)} near k = {code}")
    fine, p = np.array(fine)[good], p[good]
    fit = np.polyfit(fine, p, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, T_OUT])) if abs(r.imag) < 1e-9]
    roots = [r for r in roots if fine.min() - 0.1 <= r <= fine.max() + 0.1]
    if not roots:
        raise spice.SpiceError(f"no lock point for 4 GHz near k = {code}")
    v_lock = min(roots, key=lambda r: abs(r - v_est))
    k_t = abs(np.polyval(np.polyder(fit), v_lock))          # s per V of one output period
    say("  preset levels steady after %s cycles" % " ".join("never" if n is None else str(n) for n in steady))

    # start at the balance point: the ring's error there is the loop's static error
    bal = balance_run(c, out, code, v_lock, say)
    vc0 = v_lock + (bal["err_lock"] - bal["err_balance"]) / (N_DIV * k_t)
    say(f"  balance: error {bal['err_lock'] * 1e12:+.2f} ps at the lock point, {bal['err_balance'] * 1e12:+.2f} ps "
        f"at zero net charge ({bal['charge_per_ps'] * 1e18:.2f} aC a cycle per ps)")
    bal["level_steady"] = steady
    return code, v_lock, vc0, k_t, taps, bal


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
    # A run not settled by the judged window says so, prints settled = 0 and the spread of
    # the neighbours' means, and judges lock from the judged window on.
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
    full = s["end"] >= s["code"]
    if full and end - settle < N_LOCK_MIN:
        raise measure.MeasureError(f"lock span of {end - settle} cycles, under {N_LOCK_MIN}")

    # lock from the settling point to the end, through the steps
    if full:
        figs["locked"] = measure.lock_decision(err[settle:end], lock_err[settle:end],
                                               locked[settle:end], T_OUT)
    up = np.where(locked)[0]
    info["locked_rise_cycle"] = int(up[0] - s["launch"]) if up.size else -1
    info["lock_judged_cycles"] = end - settle

    # spur and power over the same cycles
    ck = measure.crossings(t, w["v(ck_out)"], vdd / 2)
    # start at the output edge nearest the window's first reference edge, because an edge
    # that lies on the window's boundary would otherwise fall in or out by a fraction of a ps
    k0 = int(np.argmin(np.abs(ck - tr[j0])))
    ck_j = ck[k0:k0 + N_JUDGED * N_DIV]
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

    if full:
        info.update(step_figures(s, err, vc, lock_err, locked, lol))
    return figs, info


def step_figures(s, err, vc, lock_err, locked, lol):
    """Phase, period and code steps; a figure whose fit fails is left as NaN and said."""
    info = {}
    j0, j1 = s["judge"], s["judge"] + N_JUDGED
    q0 = s["phase"]
    p0, p1 = s["period"] + 1, s["code"]
    # a loss of lock (or a cycle with no ring edge) ends the usable part of the steps
    broken = np.where(lol[q0:] | np.isnan(err[q0:]))[0]
    stop = q0 + int(broken[0]) if broken.size else s["end"]
    if stop < s["end"]:
        print(f"steps: lock lost at edge {stop}; the figures after it are left out")
    flat = float(np.mean(vc[j0:j1]))
    info["judged_vc_drift_mv"] = float(np.polyfit(np.arange(N_JUDGED), vc[j0:j1], 1)[0]) * N_JUDGED * 1e3

    # phase step: vc's excursion against the flat vc of the judged window
    if stop <= q0 + 1:
        info["phase_vc_excursion_mv"] = float("nan")
    else:
        ends = min(s["period"] + 1, stop)
        info["phase_err_first_ps"] = float(err[q0]) * 1e12
        info["phase_vc_excursion_mv"] = measure.excursion(vc[j0:ends], q0 - j0, before=N_JUDGED) * 1e3

    # period step: the error decays to its level ahead of the steps, as the model's does
    p1 = min(p1, stop)
    try:
        ahead = float(np.mean(err[j0:j1]))
        tau, _, _ = measure.decay_fit(err[p0:p1], sign=-1, settled=ahead)
        info["period_err_first_ps"] = float(err[p0]) * 1e12
        info["period_tau_cycles"] = tau
        info["period_tau_ns"] = tau * (T_REF + PERIOD_STEP) * 1e9
        info["g_loop"] = measure.loop_gain(tau)
    except measure.MeasureError as exc:
        print(f"period step, error decay: {exc}")
        info["period_tau_ns"] = info["g_loop"] = float("nan")
    try:
        vtau, v_inf, _ = measure.decay_fit(vc[p0:p1], sign=1)
        info["period_vc_change_mv"] = (v_inf - flat) * 1e3
        info["period_vc_tau_cycles"] = vtau
    except measure.MeasureError as exc:
        print(f"period step, vc settling: {exc}")
        info["period_vc_change_mv"] = float("nan")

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
    for key, label in (("judge", "judged"), ("phase", "+T/8 phase"), ("period", "+10 ps period"),
                       ("code", "code +1")):
        for ax in (a1, a2):
            ax.axvline(tr[s[key]] * 1e9, color="0.6", lw=0.6)
        a2.text(tr[s[key]] * 1e9, T_OUT / 4 * 1e12 * 0.8, " " + label, fontsize=7)
    a2.set_ylabel("timing error (ps)")
    a2.set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def model_side(c, out, code, v_lock, say):
    """The same steps on the model fitted at this corner: parts (a) ns, (b) mV, (c) mV, and its g."""
    import modelfit
    run_dir = out / "model"
    say("model: fit of the blocks at this corner (both temperature ends), one ngspice process")
    result = modelfit.fit(c, run_dir, say=say, jobs=1)
    params = modelfit.write_params(result, run_dir / "params.txt",
                                   "generated by benches/loop.py with scripts/modelfit.py")
    r = modelfit.model_response(params, code, F_REF, c["temp"], run_dir)
    # the model's g at the transistors' own code and lock point, from its fitted blocks
    par = modelfit.Params(params)
    g, _ = par.loop_gain(code, v_lock, c["temp"])
    say(f"model: g {r['g']:.4f} from its own period step at its lock point, "
        f"{g:.4f} from its blocks at vc {v_lock:.4f} V")
    return {"a": r["tau_s"] * 1e9, "b": r["dvc_v"] * 1e3, "c": r["vc_excursion_v"] * 1e3}, g


def print_figure(name, value):
    """One figure as `name = value`, or said to be unmeasured where no run made it."""
    if isinstance(value, float) and math.isnan(value):
        print(f"{name}: not measured in this run")
    else:
        print(f"{name} = {value:.5g}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--out")
    ap.add_argument("--code", type=int, help="skip the preset search: line code (design work only)")
    ap.add_argument("--vc", type=float, help="with --code: the lock point's vc in V")
    ap.add_argument("--step", type=float, help="largest time step of the preset and lock runs in ps "
                    "(design work only; the bench keeps 2.5 ps)")
    ap.add_argument("--tight", default="", help="extra ngspice options of the lock run (reltol=2e-4 costs 16 %%)")
    ap.add_argument("--fref", type=float, help="reference in MHz (design work only: the range's corners; "
                    "sign-off runs 250 MHz)")
    ap.add_argument("--reread", action="store_true", help="analyse the lock run already in the run folder")
    ap.add_argument("--preset-from", help="take the preset of an earlier run folder at this corner and step "
                    "(design work only)")
    ap.add_argument("--window-only", action="store_true", help="end the lock run after the judged window: "
                    "settling, spur and static figures only (design work only)")
    a = ap.parse_args()
    if a.step:
        global STEP
        STEP = a.step * 1e-12
    c = spice.env_corner() or spice.corner(a.corner, a.temp)
    if a.fref:
        global F_REF, T_REF, T_OUT, PHASE_STEP
        F_REF = a.fref * 1e6
        T_REF = 1.0 / F_REF
        T_OUT = T_REF / N_DIV
        PHASE_STEP = T_OUT / 8
    tag = f"{c['name']}_{c['temp']:g}"
    out = Path(a.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / f"loop_{tag}")
    out.mkdir(parents=True, exist_ok=True)
    say = lambda text: print(text, flush=True)  # noqa: E731
    start = time.time()
    s = schedule()
    say(f"loop bench at corner {c['name']}, {c['temp']:g} C, vdd {c['vdd']} V, reference {F_REF / 1e6:g} MHz")
    try:
        if a.reread:
            pre = json.loads((out / "preset.json").read_text())
            code, v_lock, vc0, k_t, taps = pre["code"], pre["v_lock"], pre["vc0"], pre["k_t"], pre["taps"]
            bal = pre.get("balance")
        elif a.preset_from:
            pre = json.loads((Path(a.preset_from) / "preset.json").read_text())
            code, v_lock, vc0, k_t, taps = pre["code"], pre["v_lock"], pre["vc0"], pre["k_t"], pre["taps"]
            bal = pre.get("balance")
            say(f"preset taken from {a.preset_from} (not for sign-off)")
        elif a.code is None:
            say(f"preset: the ring on its converter at codes 16 and 48, then the whole core open loop at the "
                f"chosen code, {STEP * 1e12:g} ps step")
            code, v_lock, vc0, k_t, taps, bal = find_preset(c, out, say)
        else:
            say(f"preset given by hand: code {a.code}, lock point {a.vc} V, started there (not for sign-off)")
            code, v_lock, k_t, taps, bal = a.code, a.vc, 0.5e-12 / 1e-3, None, None
            vc0 = v_lock
        preset_minutes = (time.time() - start) / 60
        if taps and not taps["vl"] < v_lock < taps["vh"]:
            raise spice.SpiceError(f"lock point {v_lock:.4f} V outside the window "
                                   f"{taps['vl']:.4f}..{taps['vh']:.4f} V")
        step_code = code + 1 if code < 62 else code - 1
        say(f"preset: code {code}, lock point {v_lock:.5f} V, start at the balance point vc = {vc0:.5f} V; "
            f"code step to {step_code} at cycle {s['code']} ({preset_minutes:.1f} minutes)")
        say(f"lock run: {s['end'] + 1} reference cycles at a {STEP * 1e12:g} ps step, logic in d_cosim "
            f"(override, tracking on, acquisition {N_ACQ} cycles); judged window from cycle {s['judge']}, "
            f"phase step at {s['phase']}, period step after {s['period']}")
        (out / "preset.json").write_text(json.dumps({"code": code, "v_lock": v_lock, "vc0": vc0,
                                                     "k_t": k_t, "taps": taps, "balance": bal}))
        minutes = float("nan")
        if a.reread:
            w = spice.read_raw(out / "lock" / "loop.raw")
            vc_ic = pre.get("vc_ic", vc0)
        else:
            # start vc so that it reaches the balance point once the launch has passed
            shift = launch_shift(c, out, code, step_code, vc0, s, a.tight)
            vc_ic = vc0 - shift
            say(f"launch: vc moves {shift * 1e3:+.3f} mV by cycle {N_LAUNCH + LAUNCH_CYCLES}; the lock run "
                f"starts at vc = {vc_ic:.5f} V ({(time.time() - start) / 60:.1f} minutes)")
            (out / "preset.json").write_text(json.dumps({"code": code, "v_lock": v_lock, "vc0": vc0, "k_t": k_t,
                                                         "taps": taps, "balance": bal, "vc_ic": vc_ic}))
            w, minutes = lock_run(c, out, code, step_code, vc_ic, s, a.tight, LOCK_TIMEOUT,
                                  end=s["phase"] if a.window_only else None)
            say(f"lock run: {minutes:.1f} minutes")
        if a.window_only:
            s = dict(s, end=s["phase"])
            say(f"lock run ended after the judged window, at cycle {s['end']}: no lock decision or steps")
        cycles = per_cycle(c, w, s, out / "lock" / "loop_flags.txt")
        tr, err, vc = cycles[0], cycles[1], cycles[-1]
        np.savetxt(out / "lock_cycles.csv", np.column_stack([tr, err, vc, *cycles[2:6]]), delimiter=",",
                   header="t_ref_s,timing_error_s,vc_v,lock_err,locked,lol,armed")
        figs, info = analyse(c, w, s, cycles)
        info["err_start_ps"] = float(err[s["launch"] + LAUNCH_CYCLES]) * 1e12
        if bal:
            info["preset_err_lock_ps"] = bal["err_lock"] * 1e12
            info["preset_err_balance_ps"] = bal["err_balance"] * 1e12
        info["launch_vc_shift_mv"] = (vc0 - vc_ic) * 1e3
        info["preset_minutes"] = preset_minutes
        info["lock_run_minutes"] = minutes
    except (spice.SpiceError, measure.MeasureError) as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    if a.window_only:
        for name, value in list(figs.items()) + list(info.items()):
            print_figure(name, value)
        print(f"bench_minutes = {(time.time() - start) / 60:.1f}")
        return 0

    # fit the model after the lock run, so that the bench holds one simulator process
    model, model_fail, g_model = None, None, float("nan")
    try:
        model, g_model = model_side(c, out, code, v_lock, say)
    except Exception as exc:  # a failed fit or model run leaves the row unmeasured
        model_fail = f"{type(exc).__name__}: {exc}"

    print(f"preset_code = {code}")
    print(f"preset_vc_lock_v = {v_lock:.5f}")
    print(f"preset_vc_start_v = {vc0:.5f}")
    for name, value in list(figs.items()) + list(info.items()):
        print_figure(name, value)
    print_figure("g_model", g_model)
    if math.isfinite(g_model) and math.isfinite(info["g_loop"]):
        print(f"g_model_over_loop = {g_model / info['g_loop']:.4g}")
    else:
        print("g_model_over_loop: not measured in this run")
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
