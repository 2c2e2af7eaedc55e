#!/usr/bin/env python3
"""Calibration trial bench: the logic's window trial at vh and k = 0 on the transistor core."""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import numpy as np  # noqa: E402

import measure  # noqa: E402
import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
LOGIC = HERE.parent / "rtl" / "mdll_ctrl.sv"
F_REF = 300e6             # the top of the reference range, where the window trial at vh decides
STEP = 2.5e-12
OFF = 1.3e-12             # keeps every source corner off the step grid
T0 = 1e-9 + OFF           # first rise of the reference source
EDGE = 20e-12
LOGIC_DELAY = 30e-12      # the logic's outputs change this long after ref's fall
START_NS = 45.0           # least time from the start to the launch: the converter starts from 0 V
TIMEOUT = 1800            # seconds; about three times the slowest design run
SAVE = "v(ref) v(xcore.fb) v(tc) v(early) v(vc) v(xcore.vh)"
T0_WALL = time.time()


def say(text):
    print(f"[{time.time() - T0_WALL:5.0f} s] {text}", flush=True)


def trial_timing(path=LOGIC):
    """Cycles from a window trial's start to hold's release (on that cycle's fall), the launch
    and the rise at which the logic's first synchroniser flop takes early, from the logic."""
    m = re.search(r"parameter\s+int\s+WINDOW_PARK\s*=\s*(\d+)", Path(path).read_text())
    if not m:
        raise ValueError(f"{path}: no WINDOW_PARK parameter")
    release = int(m.group(1))
    return release, release + 1, release + 3


def pwl(name, points):
    return f"{name} pwl(" + " ".join(f"{t * 1e9:.6f}n {v:g}" for t, v in points) + ")\n"


def sources(vdd, t_ref, timing):
    """Reference and the logic's hold and preset, a park at vl and then the trial, as PWL.

    The logic's outputs reach the core through one inverting stage each, so each
    source is the complement of the output."""
    t_release, t_launch, t_read = timing
    park = max(1, math.ceil(START_NS * 1e-9 / t_ref) - t_launch)
    rise = lambda n: T0 + n * t_ref
    fall = lambda n: rise(n) + t_ref / 2
    n_end = park + t_read + 1
    ref = [(0.0, 0.0)]
    for n in range(n_end + 1):
        ref += [(rise(n) - EDGE / 2, 0.0), (rise(n) + EDGE / 2, vdd),
                (fall(n) - EDGE / 2, vdd), (fall(n) + EDGE / 2, 0.0)]
    release = fall(park + t_release) + LOGIC_DELAY
    preset = fall(park) + LOGIC_DELAY
    hold = [(0.0, 0.0), (release, 0.0), (release + EDGE, vdd)]
    # vl (pre1 pre0 = 10) in the park, vh (11) from the trial's first fall
    pre0 = [(0.0, vdd), (preset, vdd), (preset + EDGE, 0.0)]
    return (pwl("Vref ref_src 0", ref) + pwl("Vhold s_hold 0", hold) + pwl("Vpre0 s_pre0 0", pre0)
            + "Vpre1 s_pre1 0 0\n"), rise(park + t_launch), rise(park + t_read), rise(n_end) + 0.2 * t_ref


def control(tstop):
    stop = spice.off_grid(STEP, tstop)
    return (f".control\noption method=trap klu rshunt=1e10\nsave {SAVE}\n"
            f"tran {STEP * 1e12:g}p {stop * 1e9:.6f}n uic\nwrite caltrial.raw\n.endc\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--fref", type=float, help="reference in MHz (design work only; sign-off runs 300 MHz)")
    ap.add_argument("--out")
    a = ap.parse_args()
    c = spice.env_corner() or spice.corner(a.corner, a.temp)
    f_ref = a.fref * 1e6 if a.fref else F_REF
    out = Path(a.out or os.environ.get("SIGNOFF_DIR")
               or spice.ROOT / "build" / f"caltrial_{c['name']}{c['temp']:g}")
    say(f"calibration trial at {c['name']} {c['vdd']} V {c['temp']:g} C: vh, k = 0, "
        f"reference {f_ref / 1e6:g} MHz")
    run_dir = spice.prepare(out / "trial", c, {"vl0": f"{0.35 * c['vdd']:.6f}"})
    try:
        src, launch, read, tstop = sources(c["vdd"], 1.0 / f_ref, trial_timing())
        (run_dir / "caltrial_src.spice").write_text(src)
        (run_dir / "caltrial_control.spice").write_text(control(tstop))
        spice.run((HERE / "caltrial.sp").read_text(), run_dir, "caltrial", timeout=TIMEOUT)
        w = spice.read_raw(run_dir / "caltrial.raw")
        r = measure.trial_read(w["time"], w["v(ref)"], w["v(xcore.fb)"], w["v(tc)"], w["v(early)"],
                               c["vdd"], launch, read)
        vc_short = float(np.interp(launch, w["time"], w["v(xcore.vh)"] - w["v(vc)"]))
    except (spice.SpiceError, measure.MeasureError, KeyError, ValueError) as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    say(f"ring at {r['f_ring'] * 1e-9:.4f} GHz, 16th rise {r['lead'] * 1e12:+.1f} ps before the sampling "
        f"edge, tc {r['tc_after'] * 1e12:+.1f} ps after that edge; early read {'high (fast)' if r['fast'] else 'low (slow)'}")
    print(f"vh_trial_fast = {r['fast']}")
    print(f"vh_ring_lead_ps = {r['lead'] * 1e12:.4g}")
    print(f"vh_ring_ghz = {r['f_ring'] * 1e-9:.5g}")
    print(f"tc_after_ref_ps = {r['tc_after'] * 1e12:.4g}")
    print(f"vh_trial_vc_short_mv = {vc_short * 1e3:.4g}")
    say(f"calibration trial bench done in {(time.time() - T0_WALL) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
