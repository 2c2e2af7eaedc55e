#!/usr/bin/env python3
"""Loop bench: the whole transistor MDLL from reset, locked at 4 GHz.

The logic (SystemVerilog) is not built yet, so the bench stands in for it:
  1. calibration: its own binary search, MSB first, over the same transistor
     deck (loop.sp). Each trial starts in reset (hold high, vc preset to vm),
     releases hold in a low phase of ref, lets the ring launch on the next ref
     rise and reads `early` at the following ref rise (1: the 16th edge came
     first, the ring is fast: keep the bit);
  2. window check: the chosen code with vc preset to vl must be slow and to vh
     fast (cal_window_ok);
  3. the lock run: from reset with that code, hold and preset released in a low
     phase of ref, pd_en raised after the launch while sel is low, then
     SETTLE + 128 reference cycles (64 to raise the stand-in's lock flag, which
     rises after 64 consecutive cycles with lock_err low, and 64 judged).
Prints locked, spur_dbc, power_mw and supporting figures; draws the lock
transient (vc, and the timing error at the detector) to loop_<corner>.png.
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
F_REF = 250e6
T_REF = 1.0 / F_REF
N_DIV = 16
OFF = 1.3e-12                  # keeps source corners off the step grid (doc/notes)
T_LAUNCH = 2e-9 + T_REF + OFF  # first ref rise after the release of hold
T_REL = 2e-9 + 0.625 * T_REF + OFF   # release of hold: in the low phase before the launch
STEP = "5p"            # 50 steps a cycle at 4 GHz
SAVE = "v(ref) v(xcore.fb) v(ck_out) v(vc) v(lock_err) v(early) v(tc) v(xcore.sel) i(vdd)"


def run_deck(c, out, name, params, tstop, save=SAVE):
    text = (HERE / "loop.sp").read_text()
    # the stop time is kept off the step grid (a run ending on it can abort, doc/notes)
    control = (f".control\noption method=trap klu rshunt=1e10 trtol=10\ntran {STEP} {tstop * 1e9 + 0.0013:.4f}n uic\n"
               f"write {name}.raw {save}\n.endc\n.end\n")
    run_dir = spice.prepare(out / name, c, dict(params, tref=T_REF))
    spice.run(text + control, run_dir, name)
    return spice.read_raw(run_dir / f"{name}.raw")


def trial(c, out, code, pre, log):
    """One calibration trial from reset; returns 1 if the ring was early (fast)."""
    tsample = T_LAUNCH + T_REF + 0.4e-9
    w = run_deck(c, out, f"trial_k{code}_p{pre}",
                 {"code": code, "t_rel": T_REL, "pre_h": pre, "pre_r": pre, "t_en": 1.0},
                 tsample + 0.1e-9, "v(early) v(xcore.fb) v(ref) v(vc)")
    t = w["time"]
    vdd = c["vdd"]
    early = int(np.interp(tsample, t, w["v(early)"]) > vdd / 2)
    fb = spice.crossings(t, w["v(xcore.fb)"], vdd / 2)
    n16 = np.sum((fb > T_LAUNCH) & (fb < T_LAUNCH + T_REF))
    log.append(f"  trial k {code:2d} preset {['none', 'vm', 'vl', 'vh'][pre]}: early {early},"
               f" {n16} fb rises in the reference period after the launch")
    return early


def calibrate(c, out, log):
    k = 0
    for bit in range(5, -1, -1):
        t = k | (1 << bit)
        if t > 62:
            log.append(f"  trial k {t}: beyond the line (k <= 62), bit dropped")
            continue
        if trial(c, out, t, 1, log):
            k = t
    lo = trial(c, out, k, 2, log)
    hi = trial(c, out, k, 3, log)
    return k, int(lo == 0 and hi == 1)


def lock_run(c, out, k, settle):
    ncyc = settle + 128
    tstop = T_LAUNCH + ncyc * T_REF + 0.2e-9
    w = run_deck(c, out, "lock", {"code": k, "t_rel": T_REL, "pre_h": 1, "pre_r": 0,
                                  "t_en": T_LAUNCH + 0.25 * T_REF}, tstop)
    return w


def analyse(c, w, out):
    vdd = c["vdd"]
    t = w["time"]
    tr = spice.crossings(t, w["v(ref)"], vdd / 2)
    tr = tr[tr > T_LAUNCH + 0.5 * T_REF]          # reference edges after the launch
    fb = spice.crossings(t, w["v(xcore.fb)"], vdd / 2)
    t_out = T_REF / N_DIV
    err = []
    for r in tr:
        near = fb[np.abs(fb - r) < 0.5 * t_out]
        err.append(near[np.argmin(np.abs(near - r))] - r if near.size else float("nan"))
    err = np.array(err)
    # lock_err as the logic would see it: once per reference cycle, mid-cycle
    le = np.interp(tr + 0.5 * T_REF, t, w["v(lock_err)"]) > vdd / 2
    flag = np.zeros(len(tr), dtype=bool)
    run = 0
    for i, bad in enumerate(le):
        run = 0 if bad else run + 1
        flag[i] = run >= 64
    last = slice(len(tr) - 64, len(tr))
    ok_err = bool(np.all(np.abs(err[last]) < t_out / 4))
    locked = int(ok_err and not le[last].any() and flag[last].all())
    # spur: output edge times over the last 64 settled reference cycles
    t0, t1 = tr[-65], tr[-1]
    ck = spice.crossings(t, w["v(ck_out)"], vdd / 2)
    ck = ck[(ck >= t0) & (ck < t1)]
    n = np.arange(ck.size)
    period, start = np.polyfit(n, ck, 1)
    phase = 2 * math.pi * (ck - (start + period * n)) / period
    spec = np.abs(np.fft.rfft(phase)) / ck.size
    m = ck.size // N_DIV
    spur = 20 * math.log10(max(spec[m], 1e-12))
    spur_any = 20 * math.log10(max(spec[m::m].max(), 1e-12))
    sel = (t >= t0) & (t <= t1)
    power = -np.trapezoid(w["i(vdd)"][sel], t[sel]) / (t1 - t0) * vdd
    vc_tr = np.interp(tr, t, w["v(vc)"])
    # where tc toggles against the reference edge in lock (second review, case 2):
    # the logic must not sample it at the rising edge of ref
    tcs = np.sort(np.concatenate([spice.crossings(t, w["v(tc)"], vdd / 2, True),
                                  spice.crossings(t, w["v(tc)"], vdd / 2, False)]))
    lag = [tcs[(tcs > r - 0.5 * T_REF) & (tcs < r + 0.5 * T_REF)] - r for r in tr[last]]
    lag = np.array([x[np.argmin(np.abs(x))] for x in lag if x.size])
    figs = {
        "locked": locked,
        "spur_dbc": spur,
        "power_mw": power * 1e3,
        "spur_harm_max_dbc": spur_any,
        "f_out_ghz": 1e-9 / period,
        "edges_judged": ck.size,
        "err_settled_max_ps": float(np.nanmax(np.abs(err[last])) * 1e12),
        "err_settled_mean_ps": float(np.nanmean(err[last]) * 1e12),
        "lock_err_settled": int(le[last].sum()),
        "vc_settled_v": float(vc_tr[-1]),
        "vc_ripple_mv": float((vc_tr[last].max() - vc_tr[last].min()) * 1e3),
        "tc_lag_ps": float(np.mean(lag) * 1e12) if lag.size else float("nan"),
    }
    return figs, tr, err, vc_tr


def plot(tr, err, vc_tr, w, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=100, sharex=True)
    a1.plot(w["time"] * 1e9, w["v(vc)"], lw=0.8)
    a1.set_ylabel("vc (V)")
    a1.set_title(title, fontsize=9)
    a2.plot(tr * 1e9, err * 1e12, ".", ms=3)
    t_out = T_REF / N_DIV
    for s in (1, -1):
        a2.axhline(s * t_out / 4 * 1e12, color="r", lw=0.6, ls="--")
    a2.set_ylabel("timing error (ps)")
    a2.set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--settle", type=int, default=8, help="reference cycles allowed to settle before the 128 that judge lock")
    ap.add_argument("--code", type=int, help="skip the search and use this code (design work only)")
    ap.add_argument("--out")
    a = ap.parse_args()
    c = spice.env_corner() or spice.corner(a.corner, a.temp)
    tag = f"{c['name']}_{c['temp']:g}"
    out = Path(a.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / f"loop_{tag}")
    out.mkdir(parents=True, exist_ok=True)
    print(f"loop bench at corner {c['name']}, {c['temp']:g} C, vdd {c['vdd']} V, reference 250 MHz")
    log = []
    try:
        if a.code is None:
            print("calibration: the bench's own binary search over the transistor line stands in"
                  " for the logic, which is not built yet")
            k, wok = calibrate(c, out, log)
        else:
            print(f"calibration skipped: code {a.code} given by hand (not for sign-off)")
            k, wok = a.code, -1
        for line in log:
            print(line)
        w = lock_run(c, out, k, a.settle)
        figs, tr, err, vc_tr = analyse(c, w, out)
    except spice.SpiceError as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    print(f"cal_code = {k}")
    print(f"cal_window_ok = {wok}")
    for name, value in figs.items():
        if math.isnan(value):
            print(f"{name}: not measured in this run")
        else:
            print(f"{name} = {value:.5g}")
    np.savetxt(out / "lock_cycles.csv", np.column_stack([tr, err, vc_tr]), delimiter=",",
               header="t_ref_s,timing_error_s,vc_v")
    plot(tr, err, vc_tr, w, out / f"loop_{tag}.png",
         f"Lamtic lock transient, {c['name']} {c['temp']:g} C, code {k} (loop bench)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
