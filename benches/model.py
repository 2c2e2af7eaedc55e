#!/usr/bin/env python3
"""Model bench: fit the blocks at this corner, then run the model with the logic."""
import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import modelfit  # noqa: E402
import spice  # noqa: E402
from modelfit import CODE, LOL, CAL_FAIL, LOCKED, ERR, T_OUT, T_PS, VC, FitError  # noqa: E402

ROOT = spice.ROOT
MODEL = ROOT / "model" / "mdll_model.sv"
LOGIC = ROOT / "rtl" / "mdll_ctrl.sv"
HARNESS = ROOT / "tb" / "modelbench"
BAND = (200e6, 300e6)
BAND_OUT = (3.2e9, 4.8e9)
BW_STEP_PS = 5.0
RAMP_US = 200.0
RELOCK_HORIZON_US = 5.0
CAUSE_NS = 200.0          # ring stopped or vc held at a rail this long: the cause lasts into the search
JOBS = 1                  # simulator processes at once: sign-off runs several points side by side
T0 = time.time()


def say(text):
    print(f"[{time.time() - T0:5.0f} s] {text}", flush=True)


class BenchError(RuntimeError):
    pass


def compile_sv(out, name, sources):
    exe = out / name
    p = subprocess.run(["iverilog", "-g2012", "-o", str(exe)] + [str(s) for s in sources],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"iverilog {name}: {(p.stdout + p.stderr).strip()[:800]}")
    return exe


def vvp(exe, args, log):
    p = subprocess.run(["vvp", "-n", str(exe)] + args, capture_output=True, text=True)
    Path(log).write_text(p.stdout + p.stderr)
    text = p.stdout + p.stderr
    if p.returncode != 0 or "FATAL" in text or "ERROR" in text.upper() or "done" not in p.stdout:
        raise BenchError(f"vvp {exe.name} {' '.join(args)}: exit {p.returncode}, see {log}")


# ---- bandwidth: every code, three lock points, both temperature ends

def bandwidth_cases(par):
    cases, unreached = [], []
    for temp in modelfit.TEMPS:
        vl, vm, vh = par.taps(temp)
        for k in range(63):
            for edge, v in (("low", vl), ("mid", vm), ("high", vh)):
                f = 1.0 / (16.0 * par.period(k, v, temp))
                if f < BAND[0] or f > BAND[1]:
                    f = min(max(f, BAND[0]), BAND[1])
                    v = par.lock_vc(k, 1.0 / f, temp, vl, vh)
                    if v is None:
                        unreached.append((k, edge, temp))
                        continue
                cases.append({"k": k, "edge": edge, "temp": temp, "vc": v, "f": f})
    return cases, unreached


def run_bandwidth(par, exe, out, params):
    cases, unreached = bandwidth_cases(par)
    if not cases:
        raise BenchError("no code reaches a reference of 200 to 300 MHz")
    lines = []
    for i, c in enumerate(cases):
        lines.append(f"{i} {c['temp']:g} {c['k']} {c['vc']:.6f} {1e12 / c['f']:.3f} 150 {BW_STEP_PS} 0 200")
    halves = [lines[:len(lines) // 2], lines[len(lines) // 2:]]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futs = []
        for j, part in enumerate(halves):
            (out / f"bw_cases_{j}.txt").write_text("\n".join(part) + "\n")
            futs.append(pool.submit(vvp, exe, [f"+params={params}", f"+cases={out / f'bw_cases_{j}.txt'}",
                                               f"+out={out / f'bw_out_{j}.txt'}"], out / f"bw_{j}.log"))
        for f in futs:
            f.result()
    errs = {}
    for j in range(2):
        for line in (out / f"bw_out_{j}.txt").read_text().splitlines():
            tok = line.split()
            errs.setdefault(int(tok[0]), []).append((int(tok[1]), float(tok[2])))
    for i, c in enumerate(cases):
        rec = sorted(errs.get(i, []))
        after = [e for n, e in rec if n >= 1]
        ahead = [e for n, e in rec if n < 0]
        if len(after) < 150 or not ahead:
            raise BenchError(f"bandwidth case {i} (k={c['k']}) ran short")
        tau, g = modelfit.decay(after, 1.0 / c["f"], BW_STEP_PS, before=float(np.mean(ahead)))
        c["bw"] = 1.0 / (2 * math.pi * tau)
        c["g"] = g
        c["g_calc"], c["tfix_t"] = par.loop_gain(c["k"], c["vc"], c["temp"])
    return cases, unreached


# ---- scenarios with the logic

def lock_code(par, temp, f_ref, target):
    """The code whose lock point at f_ref lies nearest to vc = target."""
    vl, _, vh = par.taps(temp)
    best = None
    for k in range(63):
        v = par.lock_vc(k, 1.0 / f_ref, temp, vl, vh)
        if v is not None and (best is None or abs(v - target) < abs(best[1] - target)):
            best = (k, v)
    return best


def scenarios(par):
    """Every logic run of the bench: name -> plusargs."""
    runs = {}
    cold, hot = modelfit.TEMPS
    for temp in modelfit.TEMPS:
        tag = modelfit.TAGS[temp]
        for f in (200, 300):
            runs[f"start_{f}_{tag}"] = dict(fref_mhz=f, temp=temp, mode=1, cycles=1500)
        vl, vm, vh = par.taps(temp)
        f_lo = 1.0 / (16.0 * par.period(62, vl, temp))
        f_hi = 1.0 / (16.0 * par.period(0, vh, temp))
        runs[f"nofit_low_{tag}"] = dict(fref_mhz=0.9 * f_lo / 1e6, temp=temp, mode=1, cycles=1500)
        runs[f"nofit_high_{tag}"] = dict(fref_mhz=1.1 * f_hi / 1e6, temp=temp, mode=1, cycles=1500)
        horizon = int(RELOCK_HORIZON_US * 300) + 700
        runs[f"relock_a_{tag}"] = dict(fref_mhz=250, temp=temp, mode=0, cycles=horizon, event="vc", event_value=0.0)
        runs[f"relock_b_{tag}"] = dict(fref_mhz=250, temp=temp, mode=0, cycles=horizon, event="vc",
                                       event_value=par.vdd)
        runs[f"relock_c_{tag}"] = dict(fref_mhz=250, temp=temp, mode=0, cycles=horizon, event="fref", event_value=200)
        runs[f"relock_d_{tag}"] = dict(fref_mhz=250, temp=temp, mode=0, cycles=horizon, event="fref", event_value=300)
        runs[f"relock_f_{tag}"] = dict(fref_mhz=250, temp=temp, mode=0, cycles=horizon, event="stop",
                                       event_ns=CAUSE_NS)
        runs[f"relock_g_{tag}"] = dict(fref_mhz=250, temp=temp, mode=0, cycles=horizon, event="vc", event_value=0.0,
                                       event_ns=CAUSE_NS)
        runs[f"relock_h_{tag}"] = dict(fref_mhz=250, temp=temp, mode=0, cycles=horizon, event="vc",
                                       event_value=par.vdd, event_ns=CAUSE_NS)
    runs["relock_e_up"] = dict(fref_mhz=250, temp=cold, mode=0, cycles=int(RELOCK_HORIZON_US * 300) + 700,
                               event="temp", event_value=hot)
    runs["relock_e_down"] = dict(fref_mhz=250, temp=hot, mode=0, cycles=int(RELOCK_HORIZON_US * 300) + 700,
                                 event="temp", event_value=cold)

    # ramp: start a tenth of the tracking window (the comparators' trips) from the
    # edge that the drift moves vc toward, at the code that comes nearest to it
    lo_trip = par.end("cmp_lo_trip", cold)
    hi_trip = par.end("cmp_hi_trip", cold)
    width = hi_trip - lo_trip
    best = None
    for k in range(63):
        v = par.lock_vc(k, 4e-9, cold, lo_trip, hi_trip)
        if v is None:
            continue
        v_hot = par.lock_vc(k, 4e-9, hot, 0.0, par.vdd)
        up = v_hot is None and 16 * par.period(k, par.vdd, hot) > 4e-9 or v_hot is not None and v_hot > v
        miss = abs((hi_trip - v if up else v - lo_trip) - 0.1 * width)
        if best is None or miss < best[0]:
            best = (miss, k, v, up)
    if best is None:
        raise BenchError("no code locks at 250 MHz inside the tracking window at the cold end")
    _, k, v, up = best
    runs["ramp"] = dict(fref_mhz=250, temp=cold, mode=3, code=k, vc0=v, event="ramp", event_value=hot,
                        ramp_us=RAMP_US, event_after=100, cycles=int((RAMP_US + 2) * 250) + 600)
    return runs, (k, v, "high" if up else "low")


def run_scenarios(runs, exe, out, params):
    def one(name):
        args = [f"+params={params}", f"+trace={out / (name + '.trace')}"]
        args += [f"+{k}={v}" for k, v in runs[name].items()]
        vvp(exe, args, out / f"{name}.log")
        return name, modelfit.read_trace(out / f"{name}.trace")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(pool.map(one, sorted(runs, key=lambda n: n != "ramp")))


def start_ok(rows):
    """Calibrated, acquired and locked without a restart."""
    return bool(rows[-1, LOCKED] > 0 and not np.any(rows[:, LOL] > 0) and not np.any(rows[:, CAL_FAIL] > 0))


def lock_us(rows, marks):
    idx = np.where(rows[:, LOCKED] > 0)[0]
    return (rows[idx[0], T_PS] - marks["start"]) * 1e-6 if idx.size else None


# ---- main

def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--out")
    a = ap.parse_args()
    c = spice.env_corner() or spice.corner(a.corner)
    if a.vdd and not spice.env_corner():
        c["vdd"] = a.vdd
    out = Path(a.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / f"model_{c['name']}_{c['vdd']:g}")
    out.mkdir(parents=True, exist_ok=True)
    say(f"model bench at corner {c['name']}, vdd {c['vdd']} V, rspread {c['rspread']}, "
        f"cspread {c['cspread']}: fit at {modelfit.TEMPS[0]:g} and {modelfit.TEMPS[1]:g} C")
    try:
        # fit
        res = modelfit.fit(c, out, say=say, jobs=JOBS)
        params = out / "params.txt"
        modelfit.write_params(res, params, f"made by scripts/modelfit.py in the model bench at "
                                           f"{c['name']} {c['vdd']:g} V")
        par = modelfit.Params(params)
        figs = modelfit.slope_figures(res)
        say("fit done")
        say(f"C_f {res['cf'] * 1e12:.4g} pF from the core netlist, R {res['r']:.4g} ohm from the converter's")
        print(f"conv_di_dvc_r_min = {figs['conv_gr_min']:.4g}")
        print(f"conv_di_dvc_r_max = {figs['conv_gr_max']:.4g}")
        print(f"pump_mismatch_pct = {figs['pump_mismatch_pct']:.4g}")
        for temp in modelfit.TEMPS:
            tag = modelfit.TAGS[temp]
            f = res["temps"][temp]
            print(f"conv_i0_ua_{tag} = {f['conv_i'][0] * 1e6:.4g}")
            for k in modelfit.FIT_CODES:
                print(f"tfix_ps_k{k}_{tag} = {f['ring'][k][0] * 1e12:.4g}")
            print(f"line_fit_resid_pct_{tag} = {100 * max(v[2] for v in f['ring'].values()):.3g}")
            print(f"tc_lag_ps_{tag} = {f['t_tc'] * 1e12:.4g}")
            print(f"early_offset_ps_{tag} = {f['t_early'] * 1e12:.4g}")
            for (k, n), r in sorted(f["ring_ratio"].items()):
                level = ("vl", "vh")[n]
                print(f"ring_loaded_ratio_k{k}_{level}_{tag} = {r:.4f}")
            for k in modelfit.FIT_CODES:
                for name, v in (("vl", f["taps"]["vl"]), ("vh", f["taps"]["vh"])):
                    print(f"line_f_ghz_k{k}_{name}_{tag} = {1e-9 / par.period(k, v, temp):.4g}")

        # static error of the transistor pump at both comparator taps
        worst = 0.0
        for temp in modelfit.TEMPS:
            tag = modelfit.TAGS[temp]
            f = res["temps"][temp]
            limit = 0.5 * f["tau_ratio"] * 0.25 / BAND_OUT[1]
            print(f"static_limit_ps_{tag} = {limit * 1e12:.4g}")
            for name in ("vlc", "vhc"):
                j = int(np.argmin(np.abs(f["pump_vc"] - f["taps"][name])))
                e = modelfit.static_error(f["pump"], j)
                worst = max(worst, abs(e) / limit)
                print(f"static_err_ps_{name}_{tag} = {e * 1e12:.4g}")
            for j, v in enumerate(f["pump_vc"]):
                say(f"  {tag}: pump at {v:.4f} V: up {f['pump'][0][j] * 1e6:.3f} uA, down "
                    f"{f['pump'][1][j] * 1e6:.3f} uA, static error {modelfit.static_error(f['pump'], j) * 1e12:.2f} ps")
        print(f"static_err_over_limit = {worst:.3g}")

        # g near where the loop bench presets: the code nearest 0.475 vdd at 4 GHz (the loop
        # bench prints the model's g at its own preset code and vc)
        temp0 = c["temp"]
        pre = lock_code(par, temp0, 250e6, 0.475 * par.vdd)
        if pre is None:
            raise BenchError(f"no code locks at 4 GHz inside the window at {temp0:g} C")
        g_pre, tfix_pre = par.loop_gain(pre[0], pre[1], temp0)
        kt = par.kt16(pre[0], pre[1], temp0)
        say(f"loop preset in the model: k={pre[0]}, vc {pre[1]:.4f} V at {temp0:g} C, 16 K_T {kt * 1e9:.3f} ps/mV")
        print(f"g_model_preset = {g_pre:.4g}")
        print(f"tfix_over_t_preset = {tfix_pre:.4g}")
        print(f"kt16_model_preset_ps_mv = {kt * 1e9:.4g}")

        # compile
        steps = compile_sv(out, "model_steps.vvp", [MODEL, HARNESS / "model_steps.sv"])
        if not LOGIC.exists():
            raise BenchError(f"{LOGIC.relative_to(ROOT)} does not exist: the logic's rows cannot run")
        loop = compile_sv(out, "model_loop.vvp", [LOGIC, MODEL, HARNESS / "model_loop.sv"])

        # bandwidth
        cases, unreached = run_bandwidth(par, steps, out, params)
        say(f"bandwidth: {len(cases)} lock points run, {len(unreached)} code-edge pairs reach no reference in band")
        with open(out / "bandwidth_table.csv", "w") as fh:
            fh.write("k,edge,temp_c,f_ref_mhz,vc_v,g,g_calc,tfix_over_t,bw_mhz\n")
            for x in cases:
                fh.write(f"{x['k']},{x['edge']},{x['temp']:g},{x['f'] / 1e6:.3f},{x['vc']:.4f},{x['g']:.5f},"
                         f"{x['g_calc']:.5f},{x['tfix_t']:.4f},{x['bw'] / 1e6:.4f}\n")
        lo = min(cases, key=lambda x: x["bw"])
        hi = max(cases, key=lambda x: x["bw"])
        for name, x in (("min", lo), ("max", hi)):
            say(f"  bw {name}: k={x['k']} {x['edge']} edge {x['temp']:g} C f_ref {x['f'] / 1e6:.1f} MHz "
                f"g {x['g']:.4f} (calc {x['g_calc']:.4f}) T_fix/T {x['tfix_t']:.3f} bw {x['bw'] / 1e6:.3f} MHz")
        for x in cases[:: max(1, len(cases) // 6)]:
            say(f"  table: k={x['k']} {x['edge']} {x['temp']:g} C {x['f'] / 1e6:.1f} MHz g {x['g']:.4f} "
                f"T_fix/T {x['tfix_t']:.3f} bw {x['bw'] / 1e6:.3f} MHz")
        if unreached:
            say("  not judged (no reference in 200-300 MHz): " +
                " ".join(f"k{k}/{e}/{t:g}C" for k, e, t in unreached))
        print(f"bw_min_mhz = {lo['bw'] / 1e6:.4g}")
        print(f"bw_max_mhz = {hi['bw'] / 1e6:.4g}")
        print(f"g_min = {min(x['g'] for x in cases):.4g}")
        print(f"g_max = {max(x['g'] for x in cases):.4g}")
        print(f"tfix_over_t_min = {min(x['tfix_t'] for x in cases):.4g}")
        print(f"tfix_over_t_max = {max(x['tfix_t'] for x in cases):.4g}")

        # the logic's scenarios
        runs, (k_ramp, v_ramp, side) = scenarios(par)
        say(f"ramp starts at k={k_ramp}, vc {v_ramp:.4f} V, drift toward the {side} trip")
        tr = run_scenarios(runs, loop, out, params)
        say("logic runs done")

        rows, marks = tr["ramp"]
        t0 = marks.get("event")
        if t0 is None:
            raise BenchError("ramp run never locked, so the ramp never started")
        seg = rows[(rows[:, T_PS] > t0) & (rows[:, T_PS] <= t0 + RAMP_US * 1e6)]
        bad = (np.abs(seg[:, ERR]) > 0.25 * seg[:, T_OUT]) | (seg[:, LOL] > 0)
        print(f"ramp_unlocks = {int(np.sum(bad))}")
        print(f"ramp_code_steps = {int(np.sum(np.diff(seg[:, CODE]) != 0))}")
        print(f"ramp_err_max_ps = {np.max(np.abs(seg[:, ERR])):.4g}")
        cold = modelfit.TEMPS[0]
        lo_trip, hi_trip = par.end("cmp_lo_trip", cold), par.end("cmp_hi_trip", cold)
        v0 = float(seg[0, VC])
        start = v0 - lo_trip if side == "low" else hi_trip - v0
        say(f"  ramp: code {int(seg[0, CODE])} and vc {v0:.4f} V at its start (planned k={k_ramp}, "
            f"{v_ramp:.4f} V); vc moves {1e3 * (seg[-1, VC] - v0):+.1f} mV over the ramp against a window of "
            f"{1e3 * (hi_trip - lo_trip):.1f} mV")
        print(f"ramp_start_from_trip_mv = {start * 1e3:.4g}")
        print(f"ramp_vc_drift_mv = {1e3 * (seg[-1, VC] - v0):.4g}")
        print(f"ramp_window_mv = {1e3 * (hi_trip - lo_trip):.4g}")

        worst = 0.0
        for case in "abcdefgh":
            times = []
            for name in sorted(n for n in tr if n.startswith(f"relock_{case}_")):
                rows, marks = tr[name]
                if "event" not in marks:
                    raise BenchError(f"{name}: never locked before the event")
                t = modelfit.relock_time(rows, marks["event"])
                if t is None:
                    say(f"  {name}: not relocked by the end of the run; the time to its end is printed")
                    t = (rows[-1, T_PS] - marks["event"]) * 1e-12
                times.append(t)
                say(f"  {name}: {t * 1e6:.3f} us" + ("  (lock held through the event)" if t == 0 else ""))
            print(f"relock_{case}_us = {max(times) * 1e6:.4g}")
            worst = max(worst, max(times))
        print(f"relock_us = {worst * 1e6:.4g}")

        flagged = 1
        for name in sorted(n for n in tr if n.startswith("nofit_")):
            rows, _ = tr[name]
            ok = rows[-1, CAL_FAIL] > 0 and not np.any(rows[:, LOCKED] > 0)
            say(f"  {name}: cal_fail {int(rows[-1, CAL_FAIL])}, locked ever {int(np.any(rows[:, LOCKED] > 0))}")
            flagged &= int(ok)
        print(f"nofit_flagged = {flagged}")

        started = 0
        for name in sorted(n for n in tr if n.startswith("start_")):
            rows, marks = tr[name]
            ok = start_ok(rows)
            started += int(ok)
            t = lock_us(rows, marks)
            say(f"  {name}: {'locked without restart' if ok else 'FAILED'}, code {int(rows[-1, CODE])}, "
                f"lock after {t if t is None else round(t, 3)} us")
        say(f"cold starts locked without a restart: {started} of 4")
        print(f"coldstart_locked = {started}")
    except (FitError, spice.SpiceError, BenchError) as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    say(f"model bench done in {(time.time() - T0) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
