#!/usr/bin/env python3
"""Duty bench: ring and output buffer at the 4 GHz code and vc, over mismatch seeds."""
import argparse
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
SETTLE_NS = 4.0           # converter from its operating point to a steady period
CYCLES = 16               # output cycles measured after the start
STEP_PS = 4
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


def control(devs, tstop_ns, seeds):
    """The seed loop: nominal run first, then one run a seed with fresh delvtrand."""
    tran = f"tran {STEP_PS}p {tstop_ns:.4f}n"
    lines = [".control", "option method=trap rshunt=1e10", "set noaskquit",
             "op"]
    for d in STARVING:
        lines += [f"let gmi = @{d}[gm]/abs(@{d}[ids])", f'echo "gm_over_i_{d.split(".")[-1]} = $&gmi"']
    lines += ["destroy all", "save v(ck_out)", tran, "write duty_0.raw", "destroy all"]
    lines += ["foreach seed " + " ".join(str(s) for s in seeds)]
    lines += mismatch.draw(devs, "$seed", indent="  ")
    lines += ["  save v(ck_out)", f"  {tran}", "  write duty_$seed", "  destroy all",
              '  echo "seed $seed done"', "end", ".endc"]
    return "\n".join(lines) + "\n"


def duty_of(raw, vdd, t_start):
    w = spice.read_raw(raw)
    t, v = w["time"], w["v(ck_out)"]
    rise = measure.crossings(t, v, vdd / 2, rising=True)
    fall = measure.crossings(t, v, vdd / 2, rising=False)
    d = measure.duty_cycles(rise[rise > t_start], fall[fall > t_start])
    return d, rise[rise > t_start]


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default="build/duty")
    ap.add_argument("--seeds", type=int, default=20)
    a = ap.parse_args()
    global SEEDS
    SEEDS = range(1, a.seeds + 1)
    c = spice.corner(a.corner)
    out = Path(a.out) / a.corner
    t0 = time.time()

    # find the code and vc for 4 GHz on the ring's own converter
    vdd = c["vdd"]
    levels = [0.40 * vdd, 0.475 * vdd, 0.55 * vdd]
    say(f"duty {a.corner}: code search")
    per = loop.code_search(c, out, (16, 48), levels)
    mid = [float(per[k][1]) for k in (16, 48)]
    code = int(round(16 + (loop.T_OUT - mid[0]) * 32 / (mid[1] - mid[0])))
    code = min(max(code, 0), 62)
    est = per[16] + (code - 16) / 32 * (per[48] - per[16])
    v_est = float(np.interp(-loop.T_OUT, -est, levels))
    fine = [v_est - 0.02, v_est, v_est + 0.02]
    say(f"duty {a.corner}: k = {code}, vc near {v_est:.4f} V, refining")
    p = loop.code_search(c, out, (code,), fine)[code]
    vc = float(np.interp(-loop.T_OUT, -p, fine))
    say(f"duty {a.corner}: k = {code}, vc = {vc:.4f} V ({(time.time() - t0) / 60:.1f} min)")

    # run the nominal devices and the seeds in one process
    devs = devices()
    run_dir = spice.prepare(out / "mc", c, {"code": code, "vc": f"{vc:.5f}"})
    tstop = SETTLE_NS + (CYCLES + 2) * loop.T_OUT * 1e9
    (run_dir / "duty_mc.spice").write_text(control(devs, tstop, SEEDS))
    say(f"duty {a.corner}: {len(devs)} devices with mismatch, {len(SEEDS)} seeds, {tstop:.2f} ns a run")
    t1 = time.time()
    log = spice.run((HERE / "duty.sp").read_text(), run_dir, "duty", niceness=0)
    if log.count(" done") < len(SEEDS):
        raise spice.SpiceError(f"duty deck stopped early (see {run_dir / 'duty.log'})")
    fig = spice.figures(log)

    # turn each run's edges into duty
    nominal, edges = duty_of(run_dir / "duty_0.raw", vdd, SETTLE_NS * 1e-9)
    f_ghz = (len(edges) - 1) / (edges[-1] - edges[0]) / 1e9
    samples = [duty_of(run_dir / f"duty_{s}", vdd, SETTLE_NS * 1e-9)[0] for s in SEEDS]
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
    print(f"duty_sim_minutes = {(time.time() - t1) / 60:.2f}")
    print(f"duty_minutes = {minutes:.2f}")


if __name__ == "__main__":
    main()
