#!/usr/bin/env python3
"""Line bench: ring with converter, ladder and comparators, open loop.

At the corner and temperature it is given (by signoff's environment, or by
--corner/--temp), it measures the window edges as the comparators' trip points
(line_window.sp), then the ring's frequency at every line code k = 0..62 at the
window's low edge, middle and high edge (line_ring.sp), and prints:

  f_min_ghz_nominal      lowest frequency inside the window (k = 62, low edge)
  f_max_ghz_nominal      highest (k = 0, high edge)
  overlap_min_nominal    least overlap of adjacent codes' window ranges, in steps
  overlap_carry_nominal  the same over the two major carries (A 15->16 at
                         k 30->31, B 15->16 at k 31->32)
  step_max_pct    largest period step of one code, % of the period (DR-4)
  step_carry_pct  the larger of the two carry steps
and the window's edges, its hysteresis, and the tuning gain at k = 31.
Nominal devices only: the rows' figures are the worse of nominal and 20
mismatch seeds, which this bench does not run yet, so it prints the nominal
figures with the suffix _nominal and the rows stay unmeasured (and pending).
It draws the tuning curves to line_<corner>_<temp>.png.
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
CARRIES = [(30, 31), (31, 32)]


def measure(c, out):
    win = spice.figures(spice.run((HERE / "line_window.sp").read_text(),
                                  spice.prepare(out / "window", c), "line_window"))
    for name in ("window_lo_v", "window_hi_v", "hyst_lo_mv", "hyst_hi_mv"):
        if name not in win:
            raise spice.SpiceError(f"window deck printed no {name}")
    vlo, vhi = win["window_lo_v"][0], win["window_hi_v"][0]
    if not vlo < vhi:
        raise spice.SpiceError(f"window edges out of order: {vlo} >= {vhi}")
    vmid = 0.5 * (vlo + vhi)
    ring_dir = spice.prepare(out / "ring", c, {"vlo": vlo, "vmid": vmid, "vhi": vhi})
    fig = spice.figures(spice.run((HERE / "line_ring.sp").read_text(), ring_dir, "line_ring"))
    over = fig.get("segments_overrun")
    if not over:
        raise spice.SpiceError("ring deck printed no segments_overrun")
    if over[0] > 0:
        raise spice.SpiceError(f"{over[0]:g} frequency measurements ran past their vc level")
    f = {}
    for edge in ("lo", "mid", "hi"):
        f[edge] = []
        for k in range(63):
            v = fig.get(f"f_{edge}_{k}")
            if not v or not v[0] > 0:
                raise spice.SpiceError(f"ring deck gave no frequency for k={k} at the {edge} edge")
            f[edge].append(v[0])
    return win, (vlo, vmid, vhi), f


def figures(f, vlo, vmid, vhi):
    steps, overlaps = [], []
    for k in range(62):
        step = f["mid"][k] - f["mid"][k + 1]               # GHz, positive: k+1 is slower
        overlaps.append((f["hi"][k + 1] - f["lo"][k]) / step if step > 0 else float("-inf"))
        steps.append(100.0 * (1.0 / f["mid"][k + 1] - 1.0 / f["mid"][k]) * f["mid"][k])
    # the rows' figures are the worse of nominal and the 20 mismatch seeds; this
    # bench runs nominal devices only, so it prints them as *_nominal and leaves
    # the rows unmeasured (they stand on signoff/pending) until the seeds run
    out = {
        "f_min_ghz_nominal": min(f["lo"]),
        "f_max_ghz_nominal": max(f["hi"]),
        "overlap_min_nominal": min(overlaps),
        "overlap_carry_nominal": min(overlaps[a] for a, _ in CARRIES),
        "step_max_pct": max(abs(s) for s in steps),
        "step_min_pct": min(steps),
        "step_carry_pct": max(abs(steps[a]) for a, _ in CARRIES),
        "f_k0_mid_ghz": f["mid"][0],
        "f_k31_mid_ghz": f["mid"][31],
        "f_k62_mid_ghz": f["mid"][62],
        "bank_span": f["mid"][0] / f["mid"][62],
        "window_span_k31": f["hi"][31] / f["lo"][31],
        "kvco_k31_ghz_per_v": (f["hi"][31] - f["lo"][31]) / (vhi - vlo),
    }
    return out, steps


def plot(f, vs, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    cmap = plt.get_cmap("viridis")
    for k in range(63):
        ax.plot(vs, [f["lo"][k], f["mid"][k], f["hi"][k]], color=cmap(k / 62), lw=0.8)
    ax.axhspan(3.2, 4.8, color="0.9", zorder=0)
    ax.set_xlabel("vc (V), window edges = comparator trip points")
    ax.set_ylabel("f_out (GHz)")
    ax.set_title(title, fontsize=9)
    sm = plt.cm.ScalarMappable(cmap=cmap, norm=plt.Normalize(0, 62))
    fig.colorbar(sm, ax=ax, label="line code k")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--out", help="run folder (default: $SIGNOFF_DIR or build/line_<corner>_<temp>)")
    a = ap.parse_args()
    c = spice.env_corner() or spice.corner(a.corner, a.temp)
    tag = f"{c['name']}_{c['temp']:g}"
    out = Path(a.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / f"line_{tag}")
    out.mkdir(parents=True, exist_ok=True)
    print(f"line bench at corner {c['name']}, {c['temp']:g} C, vdd {c['vdd']} V: nominal devices only."
          " The rows range_low, range_high, code_overlap and carry_overlap take the worse of"
          " nominal and 20 mismatch seeds, which this bench does not run yet: it prints their"
          " nominal figures under *_nominal and leaves the rows unmeasured")
    try:
        win, vs, f = measure(c, out)
    except spice.SpiceError as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    figs, steps = figures(f, *vs)
    for name in ("hyst_lo_mv", "hyst_hi_mv"):
        figs[name] = win[name][0]
    figs["window_lo_v"], figs["window_mid_v"], figs["window_hi_v"] = vs
    for name, value in figs.items():
        print(f"{name} = {value:.5g}")
    with open(out / "line_table.csv", "w") as fh:
        fh.write("k,f_lo_ghz,f_mid_ghz,f_hi_ghz,step_pct\n")
        for k in range(63):
            s = f"{steps[k]:.4f}" if k < 62 else ""
            fh.write(f"{k},{f['lo'][k]:.5f},{f['mid'][k]:.5f},{f['hi'][k]:.5f},{s}\n")
    plot(f, vs, out / f"line_{tag}.png", f"Lamtic ring tuning curves, {c['name']} {c['temp']:g} C (line bench)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
