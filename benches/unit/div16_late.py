#!/usr/bin/env python3
"""Divider select against a late ring"""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import spice  # noqa: E402

T0 = 1.2013e-9            # launch edge, off the step grid
EDGE = 20e-12
T_OUT = 250e-12
SLOW = 5.2e-9             # calibration period: the ring finishes its 16 cycles first
WAVES = ("v(ref)", "v(x)", "v(fb)", "v(sel)")
STRETCH_TOL = 3e-12       # fb->x delay above the on-time edge's that counts as a stretched cycle


def ref_pwl(times, periods, vdd):
    pts = [(0.0, 0.0)]
    for r, p in zip(times, periods):
        pts += [(r - EDGE / 2, 0.0), (r + EDGE / 2, vdd), (r + p / 2 - EDGE / 2, vdd), (r + p / 2 + EDGE / 2, 0.0)]
    return " ".join(f"{t * 1e9:.6f}n {v:g}" for t, v in pts)


def deck(vdd, vc, periods):
    """Ring at code 2, divider, enabled detector and buffer; one reference edge a period."""
    times = T0 + np.concatenate([[0.0], np.cumsum(periods)])
    tstop = times[-1] + 1.0e-9
    release = T0 - 1.5e-9
    return f"""Divider select against a late ring
.include header.spice
.include cells.spice
.include drivers.spice
.include levels.spice
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vvc vc 0 {vc}

* reference, released from hold in its low phase before the launch
Vref ref_src 0 pwl({ref_pwl(times, list(periods) + [SLOW], vdd)})
Xbref ref_src ref vdd vss linedrv n1=4 n2=16
Vhold hold_src 0 pwl(0 {vdd} {release * 1e9:.4f}n {vdd} {(release + EDGE) * 1e9:.4f}n 0)
Xbhold hold_src hold vdd vss linedrv n1=4 n2=16

* code 2: a0 and b0 set
Vone one_src 0 {vdd}
Vzero zero_src 0 0
Xbone one_src kone vdd vss linedrv n1=4 n2=16
Xbzero zero_src kzero vdd vss linedrv n1=4 n2=16

* ring, divider, detector and buffer as in the core
XV vc vbp vbn ib vdd vss mdll_v2i
Vib ib 0 0.3
XR ref sel selb kone kzero kzero kzero kzero kone kzero kzero kzero kzero vbp vbn x fb
+ qa0 qa1 qa2 qa3 qa4 qa0b qa1b qa2b qa3b qa4b vdd vss mdll_ring
XD fb x ref hold sel selb tc fbi vdd vss mdll_div16
Vpden pden_src 0 {vdd}
Xbpden pden_src pd_en vdd vss linedrv n1=4 n2=16
Xpfd ref fb sel pd_en up upb dn dnb vdd vss mdll_pfd
Xob fb ck_out vdd vss mdll_outbuf
Cload ck_out 0 20f

* gmin for the floating stack nodes; Gear, as in the other ring decks
.options rshunt=1e10 method=gear
.control
save {" ".join(WAVES)}
tran 0.5p {tstop * 1e9:.4f}n 0 1p
write late.raw
.endc
.end
"""


def first_after(edges, t):
    later = edges[edges > t]
    return float(later[0]) if later.size else float("nan")


def select_table(t, waves, vdd):
    """One row a reference edge: the 16th rise's lateness, sel's fall, fb's next fall, x's rise.

    The mux passes fb again only once sel has fallen, so x rises one fb->x delay after fb
    falls when sel is early enough, and later when it is not (a stretched injected cycle)."""
    missing = [n for n in WAVES if n not in waves]
    if missing:
        raise measure.MeasureError(f"no vector {', '.join(missing)} in the run")
    if any(not np.all(np.isfinite(waves[n])) for n in WAVES):
        raise measure.MeasureError("a vector holds a value that is not a number")
    c = lambda name, rising=True: measure.crossings(t, waves[name], vdd / 2, rising)  # noqa: E731
    ref, fb_rise, fb_fall = c("v(ref)"), c("v(fb)"), c("v(fb)", False)
    x_rise, x_fall, sel_fall = c("v(x)"), c("v(x)", False), c("v(sel)", False)
    if ref.size < 2:
        raise measure.MeasureError(f"{ref.size} reference edges, at least 2 expected")
    rows = []
    for r in ref:
        near = fb_rise[np.abs(fb_rise - r) < T_OUT / 2]
        injected = first_after(x_fall, r - 5e-12)
        fall = first_after(fb_fall, injected)
        rows.append({"late": float(near[0] - r) if near.size else float("nan"),
                     "x_fall": injected - r,
                     "sel_fall": first_after(sel_fall, r) - r,
                     "fb_fall": fall - r,
                     "fb_to_x": first_after(x_rise, injected) - fall})
    return rows


def late_limit(rows):
    """Largest lateness before the first edge whose fb->x delay exceeds the on-time edge's by STRETCH_TOL."""
    timed = [r for r in rows if np.isfinite(r["late"])]
    if not timed:
        raise measure.MeasureError("no reference edge with a ring edge near it")
    base = min(timed, key=lambda r: abs(r["late"]))["fb_to_x"]
    ok = float("nan")
    for r in sorted(timed, key=lambda r: r["late"]):
        if not r["fb_to_x"] - base <= STRETCH_TOL:
            break
        ok = r["late"]
    return ok, base


def run(c, out, name, vc, periods):
    run_dir = spice.prepare(out / name, c)
    (run_dir / f"{name}.sp").write_text(deck(c["vdd"], vc, periods))
    p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, capture_output=True, text=True)
    (run_dir / f"{name}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not (run_dir / "late.raw").exists():
        raise spice.SpiceError(f"{name}: ngspice exit {p.returncode}; see {run_dir / (name + '.log')}")
    w = spice.read_raw(run_dir / "late.raw")
    return w["time"], w


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="ss")
    ap.add_argument("--cwire", type=float, help="wire load per net in F (default: the corner's)")
    ap.add_argument("--vc", type=float, default=0.33)
    ap.add_argument("--late", default="0,20,30,40,50,60", help="lateness of each edge after the launch, ps")
    ap.add_argument("--out")
    a = ap.parse_args()
    c = spice.corner(a.corner)
    if a.cwire is not None:
        c["cwire"] = a.cwire
    out = Path(a.out or ROOT / "build" / f"div16_late_{a.corner}_{c['cwire']:g}")
    late = [float(x) * 1e-12 for x in a.late.split(",")]
    print(f"div16_late: {a.corner}, cwire {c['cwire']:g} F, vc {a.vc} V, code 2", flush=True)

    # measure the ring's 16 cycles after an injected edge
    t, w = run(c, out, "calibrate", a.vc, [SLOW])
    cal = select_table(t, w, c["vdd"])
    fb = measure.crossings(t, w["v(fb)"], c["vdd"] / 2)
    ref = measure.crossings(t, w["v(ref)"], c["vdd"] / 2)
    after = fb[fb > ref[0] + T_OUT / 2]
    if after.size < 16:
        raise SystemExit(f"calibration: {after.size} fb rises after the launch, 16 expected")
    length = after[15] - ref[0]
    print(f"calibration: 16th fb rise {length * 1e12:.1f} ps after the injected edge; "
          f"sel falls {cal[0]['sel_fall'] * 1e12:.1f} ps after ref", flush=True)

    # place each edge so that the ring arrives late by the asked amount
    print(f"late run: edges {a.late} ps late against the ring", flush=True)
    t, w = run(c, out, "late", a.vc, [length - e for e in late])
    rows = select_table(t, w, c["vdd"])
    for i, r in enumerate(rows):
        print(f"edge {i}: 16th rise {r['late'] * 1e12:+6.1f} ps, x falls {r['x_fall'] * 1e12:6.1f}, "
              f"sel falls {r['sel_fall'] * 1e12:6.1f}, fb falls {r['fb_fall'] * 1e12:6.1f}, "
              f"fb->x {r['fb_to_x'] * 1e12:6.1f} ps")
    limit, base = late_limit(rows)
    print(f"fb_to_x_on_time_ps = {base * 1e12:.2f}")
    print(f"late_limit_ps = {limit * 1e12:.1f}")


if __name__ == "__main__":
    main()
