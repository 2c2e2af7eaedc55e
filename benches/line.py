#!/usr/bin/env python3
"""Line bench: tuning curves of the open-loop ring at the preset taps."""
import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
CODES = 63
# bank A goes 15 -> 16 at k 30 -> 31, bank B at k 31 -> 32
CARRIES = [(30, 31), (31, 32)]


def tables(fig):
    """Frequencies at vl and vh for every code, from the ring deck's figures."""
    f_lo, f_hi = [], []
    for k in range(CODES):
        for edge, out in (("lo", f_lo), ("hi", f_hi)):
            v = fig.get(f"f_{edge}_{k}")
            if not v or len(v) != 1:
                raise spice.SpiceError(f"ring deck gave {len(v or [])} frequencies for k={k} at {edge}")
            if not (math.isfinite(v[0]) and v[0] > 0):
                raise spice.SpiceError(f"ring deck gave f_{edge}_{k} = {v[0]}")
            out.append(v[0])
            over = fig.get(f"overrun_{edge}_{k}")
            if not over or len(over) != 1:
                raise spice.SpiceError(f"ring deck printed no single overrun_{edge}_{k}")
            if over[0] != 0:
                raise spice.SpiceError(f"k={k}: a measurement at {edge} ran past its code's slot")
    return f_lo, f_hi


def step_pct(f_a, f_b):
    """Period step from code a to the next code b, in % of code a's period."""
    return 100.0 * (f_a / f_b - 1.0)


def overlap_steps(lo_a, hi_a, lo_b, hi_b):
    """Overlap of two adjacent codes' ranges (b the slower), in steps.

    The overlap is b's top against a's bottom, divided by the larger of the
    two steps, at vl and at vh.
    """
    step = max(lo_a - lo_b, hi_a - hi_b)
    if not step > 0:
        raise ValueError(f"codes do not step down in frequency at either edge ({lo_a}, {hi_a} -> {lo_b}, {hi_b})")
    return (hi_b - lo_a) / step


def figures(f_lo, f_hi):
    """The bench's figures from the two tuning tables."""
    if len(f_lo) != CODES or len(f_hi) != CODES:
        raise ValueError(f"need {CODES} codes at each edge, got {len(f_lo)} and {len(f_hi)}")
    overlaps, steps = [], []
    for k in range(CODES - 1):
        overlaps.append(overlap_steps(f_lo[k], f_hi[k], f_lo[k + 1], f_hi[k + 1]))
        steps.append((step_pct(f_lo[k], f_lo[k + 1]), step_pct(f_hi[k], f_hi[k + 1])))
    worst = [max(abs(s) for s in pair) for pair in steps]
    out = {
        "f_min_ghz_nominal": min(f_lo),
        "f_max_ghz_nominal": max(f_hi),
        "overlap_min_nominal": min(overlaps),
        "overlap_carry_nominal": min(overlaps[a] for a, _ in CARRIES),
        "step_max_pct": max(worst),
        "step_min_pct": min(min(pair) for pair in steps),
        "step_carry_pct": max(worst[a] for a, _ in CARRIES),
        "bank_span_lo": f_lo[0] / f_lo[CODES - 1],
        "bank_span_hi": f_hi[0] / f_hi[CODES - 1],
        "window_span_k31": f_hi[31] / f_lo[31],
    }
    return out, overlaps, steps


def run_ring(c, out, level):
    """Every code at one preset tap (level 0: vl, 1: vh), in one ngspice run."""
    edge = ("lo", "hi")[level]
    run_dir = spice.prepare(out / f"ring_{edge}", c, {"level": level})
    started = time.time()
    text = spice.run((HERE / "line_ring.sp").read_text(), run_dir, "line_ring")
    print(f"  codes 0..62 at v{'lh'[level]} done in {(time.time() - started) / 60:.1f} min", flush=True)
    fig = {}
    for name, values in spice.figures(text).items():
        if name.startswith("f_"):
            name = f"f_{edge}_{name[2:]}"
        elif name.startswith("overrun_"):
            name = f"overrun_{edge}_{name[8:]}"
        fig[name] = values
    return fig


def run_window(c, out):
    run_dir = spice.prepare(out / "window", c)
    started = time.time()
    win = spice.figures(spice.run((HERE / "line_window.sp").read_text(), run_dir, "line_window"))
    print(f"  comparator trip points done in {(time.time() - started) / 60:.1f} min", flush=True)
    for name in ("ladder_vl", "ladder_vh", "trip_lo_v", "trip_hi_v", "hyst_lo_mv", "hyst_hi_mv"):
        if name not in win:
            raise spice.SpiceError(f"window deck printed no {name}")
    return win


def plot(f_lo, f_hi, vl, vh, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    cmap = plt.get_cmap("viridis")
    for k in range(CODES):
        ax.plot([vl, vh], [f_lo[k], f_hi[k]], color=cmap(k / (CODES - 1)), lw=0.8)
    ax.axhspan(3.2, 4.8, color="0.9", zorder=0)
    ax.set_xlabel("vc (V), preset taps vl and vh")
    ax.set_ylabel("f_out (GHz)")
    ax.set_title(title, fontsize=9)
    sm = plt.cm.ScalarMappable(cmap=cmap, norm=plt.Normalize(0, CODES - 1))
    fig.colorbar(sm, ax=ax, label="line code k")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--jobs", type=int, default=1, help="ngspice processes at once (sign-off runs several side by side)")
    ap.add_argument("--out", help="run folder (default: $SIGNOFF_DIR or build/line_<corner>_<temp>)")
    a = ap.parse_args()
    c = spice.env_corner() or spice.corner(a.corner, a.temp)
    tag = f"{c['name']}_{c['temp']:g}"
    out = Path(a.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / f"line_{tag}")
    out.mkdir(parents=True, exist_ok=True)
    print(f"line bench at {c['name']}, {c['temp']:g} C, vdd {c['vdd']} V, nominal devices;"
          " the range and overlap rows also need mismatch seeds, not run here", flush=True)
    started = time.time()
    try:
        with ThreadPoolExecutor(max_workers=a.jobs) as pool:
            rings = [pool.submit(run_ring, c, out, level) for level in (0, 1)]
            window = pool.submit(run_window, c, out)
            fig = {}
            for job in rings:
                for name, values in job.result().items():
                    fig.setdefault(name, []).extend(values)
            win = window.result()
        f_lo, f_hi = tables(fig)
        figs, overlaps, steps = figures(f_lo, f_hi)
    except (spice.SpiceError, ValueError) as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    vl, vh = fig["vc_tap"]
    figs["window_lo_v"], figs["window_hi_v"] = vl, vh
    figs["cmp_trip_lo_v"] = win["trip_lo_v"][0]
    figs["cmp_trip_hi_v"] = win["trip_hi_v"][0]
    figs["hyst_lo_mv"] = win["hyst_lo_mv"][0]
    figs["hyst_hi_mv"] = win["hyst_hi_mv"][0]
    figs["line_minutes"] = (time.time() - started) / 60
    for name, value in figs.items():
        print(f"{name} = {value:.5g}")
    with open(out / "line_table.csv", "w") as fh:
        fh.write("k,f_vl_ghz,f_vh_ghz,step_vl_pct,step_vh_pct,overlap_steps\n")
        for k in range(CODES):
            tail = f"{steps[k][0]:.4f},{steps[k][1]:.4f},{overlaps[k]:.3f}" if k < CODES - 1 else ",,"
            fh.write(f"{k},{f_lo[k]:.5f},{f_hi[k]:.5f},{tail}\n")
    plot(f_lo, f_hi, vl, vh, out / f"line_{tag}.png",
         f"Lamtic ring tuning curves, {c['name']} {c['temp']:g} C (line bench)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
