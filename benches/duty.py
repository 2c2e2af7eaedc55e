#!/usr/bin/env python3
"""Duty bench: ring and output buffer at the 4 GHz code and vc, over mismatch seeds."""
import argparse
import os
from concurrent.futures import ThreadPoolExecutor
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
SEEDS = range(1, 21)
# The mean duty read after 2 ns is within 0.02 % of that read after 4 ns at tt, ss
# and ff, so 2.5 ns of settling leaves margin; the bench prints the drift to show it.
SETTLE_NS = 2.5
CYCLES = 16               # output cycles measured after the start
STEP_PS = 4
PROCESSES = 2
# instances that get mismatch, with their parameter overrides
MISMATCH = {"xv": ("mdll_v2i", {}), "xcp": ("mdll_cp", {}), "xm": ("mdll_injmux", {}),
            "x1": ("mdll_csinv", {}), "x2": ("mdll_csinv", {}),
            "xba": ("mdll_capbank", {}), "xbb": ("mdll_capbank", {"cap": 3}),
            "xob": ("mdll_outbuf", {})}
STARVING = ("n.x1.nps", "n.x1.nns")


def say(text):
    print(text, flush=True)


def devices():
    """(instance path, nfin) of every transistor in the mismatched instances."""
    return mismatch.devices(MISMATCH)


def control(devs, tstop_ns, seeds, nominal=True):
    """One run a seed with fresh delvtrand, after the nominal run and operating point if asked."""
    stop = spice.off_grid(STEP_PS * 1e-12, tstop_ns * 1e-9)
    tran = f"tran {STEP_PS}p {stop * 1e9:.6f}n"
    lines = [".control", "option method=trap rshunt=1e10", "set noaskquit"]
    if nominal:
        lines.append("op")
        for d in STARVING:
            lines += [f"let gmi = @{d}[gm]/abs(@{d}[ids])", f'echo "gm_over_i_{d.split(".")[-1]} = $&gmi"']
        lines += ["destroy all", "save v(ck_out)", tran, "write duty_0.raw", "destroy all"]
    # Write each seed out in full. In an included control block ngspice takes a blank and
    # "$" as the start of a comment, so "setseed $seed" in a foreach never set the seed.
    probe = devs[-1][0]
    for seed in seeds:
        lines += mismatch.draw(devs, seed)
        lines += [f"let probe = @{probe}[delvtrand]", f'echo "dvt_probe_{seed} = $&probe"',
                  "save v(ck_out)", tran, f"write duty_{seed}", "destroy all", f'echo "seed {seed} done"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def duty_of(raw, vdd, t_start):
    w = spice.read_raw(raw)
    t, v = w["time"], w["v(ck_out)"]
    rise = measure.crossings(t, v, vdd / 2, rising=True)
    fall = measure.crossings(t, v, vdd / 2, rising=False)
    d = measure.duty_cycles(rise[rise > t_start], fall[fall > t_start])
    return d, rise[rise > t_start]


def check_probes(fig, seeds):
    """Raise unless every seed's probe device got its own nonzero vt shift."""
    values = []
    for seed in seeds:
        got = fig.get(f"dvt_probe_{seed}")
        if not got or len(got) != 1 or not np.isfinite(got[0]):
            raise ValueError(f"seed {seed}: no vt shift reported")
        values.append(got[0])
    if any(v == 0 for v in values) or len(set(values)) < len(values):
        raise ValueError("seeds share a vt shift, so the mismatch was not drawn afresh")
    return values


def split_seeds(seeds, parts):
    """Seeds dealt into parts, the first part one run short for the nominal run."""
    seeds = list(seeds)
    if parts < 1 or not seeds:
        raise ValueError("need at least one part and one seed")
    out = [[] for _ in range(parts)]
    for n, s in enumerate(seeds):
        out[(n + 1) % parts].append(s)
    return [p for p in out if p]


def drift(duty):
    """Mean duty of the second half of the cycles minus that of the first half (%)."""
    duty = np.asarray(duty, dtype=float)
    if duty.size < 4 or not np.all(np.isfinite(duty)):
        raise ValueError("drift needs four or more finite cycles")
    half = duty.size // 2
    return float(duty[-half:].mean() - duty[:half].mean())


def four_ghz_point(c, out, say):
    """Line code and vc for 4.0 GHz on the ring's own converter, with the core's loads.

    Returns the code, vc and the refining levels with their free periods."""
    vdd = c["vdd"]
    levels = [0.40 * vdd, 0.475 * vdd, 0.55 * vdd]
    per = loop.code_search(c, out, (16, 48), levels)
    mid = [float(per[k][1]) for k in (16, 48)]
    code = int(round(16 + (loop.T_OUT - mid[0]) * 32 / (mid[1] - mid[0])))
    code = min(max(code, 0), 62)
    est = per[16] + (code - 16) / 32 * (per[48] - per[16])
    v_est = float(np.interp(-loop.T_OUT, -est, levels))
    fine = [v_est - 0.02, v_est, v_est + 0.02]
    say(f"k = {code}, vc near {v_est:.4f} V, refining")
    p = loop.code_search(c, out, (code,), fine)[code]
    vc = float(np.interp(-loop.T_OUT, -p, fine))
    return code, vc, (np.array(fine), p)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default="build/duty")
    ap.add_argument("--seeds", type=int, default=20)
    ap.add_argument("--jobs", type=int, default=PROCESSES, help="ngspice processes (sign-off runs one)")
    a = ap.parse_args()
    global SEEDS
    SEEDS = range(1, a.seeds + 1)
    c = spice.env_corner() or spice.corner(a.corner)
    out = Path(os.environ.get("SIGNOFF_DIR") or Path(a.out) / c["name"])
    t0 = time.time()

    # find the code and vc for 4 GHz on the ring's own converter
    say(f"duty {c['name']}: code search")
    code, vc, _ = four_ghz_point(c, out, lambda text: say(f"duty {c['name']}: {text}"))
    say(f"duty {c['name']}: k = {code}, vc = {vc:.4f} V ({(time.time() - t0) / 60:.1f} min)")
    vdd = c["vdd"]

    # split the nominal run and the seeds over two processes
    devs = devices()
    tstop = SETTLE_NS + (CYCLES + 2) * loop.T_OUT * 1e9
    parts = split_seeds(SEEDS, max(1, a.jobs))
    dirs, where = [], {}
    for n, part in enumerate(parts):
        run_dir = spice.prepare(out / f"mc{n + 1}", c, {"code": code, "vc": f"{vc:.5f}"})
        (run_dir / "duty_mc.spice").write_text(control(devs, tstop, part, nominal=n == 0))
        dirs.append(run_dir)
        where.update({s: run_dir for s in part})
    say(f"duty {c['name']}: {len(devs)} devices with mismatch, {len(SEEDS)} seeds in {len(parts)} "
        f"processes, {tstop:.2f} ns a run")
    t1 = time.time()
    deck = (HERE / "duty.sp").read_text()
    with ThreadPoolExecutor(len(parts)) as pool:
        logs = list(pool.map(lambda d: spice.run(deck, d, "duty", niceness=0), dirs))
    for part, run_dir, log in zip(parts, dirs, logs):
        if log.count(" done") < len(part):
            raise spice.SpiceError(f"duty deck stopped early (see {run_dir / 'duty.log'})")
    fig = spice.figures("\n".join(logs))
    check_probes(fig, SEEDS)

    # turn each run's edges into duty
    nominal, edges = duty_of(dirs[0] / "duty_0.raw", vdd, SETTLE_NS * 1e-9)
    f_ghz = (len(edges) - 1) / (edges[-1] - edges[0]) / 1e9
    samples = [duty_of(where[s] / f"duty_{s}", vdd, SETTLE_NS * 1e-9)[0] for s in SEEDS]
    for s, d in zip(SEEDS, samples):
        say(f"  seed {s:2d}: {d.min():.3f} to {d.max():.3f} % over {d.size} cycles")
    lo, hi = measure.duty_figure([np.min(d) for d in samples], [np.max(d) for d in samples])
    minutes = (time.time() - t0) / 60
    print(f"code = {code}")
    print(f"vc_v = {vc:.5f}")
    print(f"f_nominal_ghz = {f_ghz:.4f}")
    for d in STARVING:
        key = "gm_over_i_" + d.split(".")[-1]
        print(f"{key} = {fig[key][0]:.3f}")
    print(f"duty_nominal_pct = {np.mean(nominal):.3f}")
    print(f"duty_min_pct = {lo:.3f}")
    print(f"duty_max_pct = {hi:.3f}")
    print(f"duty_mean_pct = {np.mean([np.mean(d) for d in samples]):.3f}")
    print(f"duty_sigma_pct = {np.std([np.mean(d) for d in samples], ddof=1):.3f}")
    print(f"duty_drift_pct = {max(abs(drift(d)) for d in [nominal] + samples):.3f}")
    print(f"duty_sim_minutes = {(time.time() - t1) / 60:.2f}")
    print(f"duty_minutes = {minutes:.2f}")


if __name__ == "__main__":
    main()
