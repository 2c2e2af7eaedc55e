#!/usr/bin/env python3
"""Jitter bench: the ring's ISF, device noise from .noise, and the MDLL's jitter estimate."""
import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import duty  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402
import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
NODES = ("x", "y", "fb")         # stage outputs, kicked in turn
PHASES = 16                      # kicks a node, and bias points a cycle
# Charge of a kick: the doubled run stays within a few % of twice the shift. x is the lightest
# node, and 100 aC there read 8.5 % off at tt.
KICK_Q = {"x": 0.05e-15, "y": 0.1e-15, "fb": 0.1e-15}
KICK_BASE = 4e-12                # triangular current pulse
KICK_START = 3.0e-9 + 0.3e-12    # after the converter has settled on the ring; off the step grid
# Each kick comes 2 1/16 cycles after the one before: its edge shift has settled
# by the next, and each node meets the sixteen phases once (3 and 16 are coprime).
KICK_SPACING = (2 + 1 / PHASES) * loop.T_OUT
STEP = loop.T_OUT / 200
SCALES = (1, 0, 2)               # kicked, reference and doubled runs
LINEAR_KICKS = 24                # the doubled run stops after these
GUARD = KICK_BASE / 2 + 5e-12    # an edge this close to a kick may already feel it
NOISE_SWEEP = "dec 5 1k 4g"
FLICKER_AT = 1e6                 # frequency where each device's flicker coefficient is read


def set_phases(count):
    """Kicks a node and bias points a cycle; the count must be coprime with the three nodes."""
    global PHASES, KICK_SPACING
    if count < 8 or count % len(NODES) == 0:
        raise SystemExit(f"--phases {count}: need 8 or more, not a multiple of {len(NODES)}")
    PHASES = count
    KICK_SPACING = (2 + 1 / count) * loop.T_OUT


def say(text):
    print(text, flush=True)


def kick_times():
    n = len(NODES) * PHASES
    return KICK_START + np.arange(n) * KICK_SPACING, [NODES[j % len(NODES)] for j in range(n)]


def kick_sources(scale, times):
    """One PWL current source a node, each kick a triangle of KICK_Q into its node."""
    nodes = kick_times()[1][:len(times)]
    text = ""
    for node in NODES:
        peak = 2 * KICK_Q[node] * scale / KICK_BASE
        pts = ["0 0"]
        for t, n in zip(times, nodes):
            if n == node:
                pts += [f"{(t - KICK_BASE / 2) * 1e9:.6f}n 0", f"{t * 1e9:.6f}n {peak:.6e}",
                        f"{(t + KICK_BASE / 2) * 1e9:.6f}n 0"]
        text += f"Ik{node} 0 {node} pwl({' '.join(pts)})\n"
    return text


def isf_control(tstop):
    return (".control\noption method=trap rshunt=1e10\n"
            "save v(x) v(y) v(fb) v(vbp) v(vbn) v(vc)\n"
            f"tran {STEP * 1e12:.4f}p {tstop * 1e9:.6f}n 0 {STEP * 1e12:.4f}p\n"
            "write isf.raw\nrusage trantime traniter tranpoints\n.endc\n")


def write_kicks(run_dir, scale, times):
    (run_dir / "jitter_kicks.spice").write_text(kick_sources(scale, times))
    (run_dir / "jitter_isf_run.spice").write_text(isf_control(times[-1] + KICK_SPACING))


def isf_wave(run_dir, last_kick):
    w = spice.read_raw(run_dir / "isf.raw")
    if w["time"][-1] < last_kick + 0.99 * KICK_SPACING:
        raise spice.SpiceError(f"{run_dir.name} ended early at {w['time'][-1] * 1e9:.3f} ns")
    return w


def fb_edges(w, vdd):
    t = w["time"]
    return np.sort(np.concatenate([measure.crossings(t, w["v(fb)"], vdd / 2, rising=r) for r in (True, False)]))


def bias_points(w, vdd, period):
    """Voltages of the held nodes at PHASES points of one cycle, from the first fb rise after the kicks start."""
    t = w["time"]
    rise = measure.crossings(t, w["v(fb)"], vdd / 2)
    r0 = rise[rise > KICK_START][0]
    at = r0 + np.arange(PHASES) / PHASES * period
    names = ("x", "y", "fb", "vbp", "vbn")
    return {n: np.interp(at, t, w[f"v({n})"]) for n in names}


def ring_points_control(points):
    """At each bias point: the held voltages, then per node the spectrum and each device's flicker."""
    lines = [".control", "option rshunt=1e10"]
    for m in range(PHASES):
        for node, src in (("x", "vhx"), ("y", "vhy"), ("fb", "vhfb"), ("vbp", "vbp"), ("vbn", "vbn")):
            lines.append(f"alter {src} dc={points[node][m]:.6f}")
        for node in NODES:
            lines += [f"noise v(o{node}) vh{node} {NOISE_SWEEP}", "setplot noise1", f"write ring_{m}_{node}.raw",
                      "destroy all",
                      f"noise v(o{node}) vh{node} lin 1 {FLICKER_AT:g} {FLICKER_AT:g} 1", "setplot noise1",
                      f"write ring_{m}_{node}_dev.raw", "destroy all"]
        lines.append(f'echo "point {m} done"')
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def noise_total(path, prefix=None):
    """Frequencies and output noise density (unit^2/Hz) of one noise run, all devices or those under prefix."""
    w = spice.read_raw(path)
    f = w["frequency"]
    if prefix is None:
        return f, w["onoise_spectrum"] ** 2
    # a device's own total is the vector without a component suffix
    keys = [k for k in w if k.startswith("onoise_" + prefix) and "_" not in k[len("onoise_"):]]
    if not keys:
        raise spice.SpiceError(f"{path}: no noise of devices under {prefix}")
    return f, sum(w[k] ** 2 for k in keys)


def flicker_parts(path):
    """{device: flicker density (unit^2/Hz)} of one noise run."""
    w = spice.read_raw(path)
    return {k[len("onoise_"):-len("_1overf")]: w[k] ** 2 for k in w if k.endswith("_1overf")}


def white_level(f, total, flicker_k, f_out):
    """Mean white density from f_out/40 to f_out, the flicker (flicker_k/f) taken off."""
    keep = (f >= f_out / 40) & (f <= f_out * 1.01)
    if np.count_nonzero(keep) < 3:
        raise spice.SpiceError("noise sweep does not reach the output frequency")
    return float(np.mean(total[keep] - flicker_k / f[keep]))


def ring_tables(run_dir, f_out):
    """White density and each device's flicker coefficient at every node and bias point."""
    white, flicker = [], []
    for m in range(PHASES):
        for node in NODES:
            f, total = noise_total(run_dir / f"ring_{m}_{node}.raw")
            parts = flicker_parts(run_dir / f"ring_{m}_{node}_dev.raw")
            k = {d: float(v[0]) * FLICKER_AT for d, v in parts.items() if v[0] > 0}
            white.append((node, m / PHASES, white_level(f, total, sum(k.values()), f_out)))
            flicker += [(node, m / PHASES, d, v) for d, v in k.items()]
    return white, flicker


def pump_table(path):
    """Pump output noise split into white and flicker, both sources on."""
    f, total = noise_total(path)
    parts = flicker_parts(path)
    fl = sum(parts.values())
    return f, np.maximum(total - fl, 0.0), fl


def write_csv(path, header, rows):
    lines = [",".join(header)] + [",".join(v if isinstance(v, str) else f"{v:.6e}" for v in r) for r in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def slope_at(levels, periods, vc):
    """|dT/dvc| at vc from a quadratic through the refining runs."""
    fit = np.polyfit(levels, periods, 2)
    return abs(float(np.polyval(np.polyder(fit), vc)))


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default="build/jitter")
    ap.add_argument("--jobs", type=int, default=3, help="ngspice processes (sign-off runs one)")
    ap.add_argument("--plot", help="PNG of phase noise by source (default: in the run folder)")
    ap.add_argument("--phases", type=int, default=PHASES, help="kicks a node and bias points a cycle")
    a = ap.parse_args()
    set_phases(a.phases)
    c = spice.env_corner() or spice.corner(a.corner)
    out = Path(os.environ.get("SIGNOFF_DIR") or Path(f"{a.out}_{c['name']}"))
    out.mkdir(parents=True, exist_ok=True)
    vdd, name = c["vdd"], c["name"]
    t0 = time.time()

    # find the 4 GHz point and the ring's K_T
    say(f"jitter {name}: code search")
    code, vc, (levels, periods) = duty.four_ghz_point(c, out, lambda text: say(f"jitter {name}: {text}"))
    k_t = slope_at(levels, periods, vc)
    cf = modelfit.filter_cap(c)
    say(f"jitter {name}: k = {code}, vc = {vc:.4f} V, K_T = {k_t * 1e9:.3f} ps/mV, "
        f"C_f = {cf * 1e12:.3f} pF ({(time.time() - t0) / 60:.1f} min)")

    # kicked and reference transients beside the converter and pump decks
    times, nodes = kick_times()
    params = {"code": code, "vc": f"{vc:.6f}", "cf": f"{cf:.6e}"}
    isf_dirs = {scale: spice.prepare(out / f"isf_{scale}", c, params) for scale in SCALES}
    for scale in (1, 0):
        write_kicks(isf_dirs[scale], scale, times)
    jobs = [(HERE / "jitter_isf.sp", isf_dirs[1]), (HERE / "jitter_isf.sp", isf_dirs[0])]
    for deck in ("jitter_v2i_noise.sp", "jitter_cp_noise.sp"):
        jobs.append((HERE / deck, spice.prepare(out / deck.split("_")[1], c, params)))
    cells = modelfit.subckts(modelfit.netlist_text())
    pump_dir = spice.prepare(out / "pump_on", c)
    say(f"jitter {name}: {len(times)} kicks of " + ", ".join(f"{KICK_Q[n] * 1e18:.0f} aC into {n}" for n in NODES)
        + f"; {len(jobs) + 3} decks on {a.jobs} processes")
    t1 = time.time()

    def run(job):
        deck, run_dir = job
        log = spice.run(deck.read_text(), run_dir, deck.stem, niceness=0)
        say(f"jitter {name}: {deck.stem} in {run_dir.name} done ({(time.time() - t1) / 60:.1f} min)")
        return log

    with ThreadPoolExecutor(max(1, a.jobs)) as pool:
        pump_log = pool.submit(modelfit.run_deck, modelfit.deck_pump(cells, c["temp"], vc), pump_dir,
                               "pump_on", c["temp"])
        logs = list(pool.map(run, jobs))
        pump_log = pump_log.result()

    # ISF from the edge shifts, each kick's phase read on its own run's edges
    ref = isf_wave(isf_dirs[0], times[-1])
    kicked = isf_wave(isf_dirs[1], times[-1])
    rise = measure.crossings(ref["time"], ref["v(fb)"], vdd / 2)
    period = float(np.median(np.diff(rise[rise > KICK_START])))
    ref_edges = fb_edges(ref, vdd)
    shift, residual = measure.kick_shifts(ref_edges, fb_edges(kicked, vdd), times, period, GUARD)
    phase = measure.kick_phases(measure.crossings(kicked["time"], kicked["v(fb)"], vdd / 2), times, period)
    h = shift / np.array([KICK_Q[n] for n in nodes])
    for n in NODES:
        sel = [j for j, m in enumerate(nodes) if m == n]
        j = max(sel, key=lambda i: abs(h[i]))
        say(f"jitter {name}: node {n}: largest |h| {abs(h[j]):.3e} s/C at phase {phase[j]:.3f}")
    write_csv(out / "isf.csv", ("node", "phase", "h_s_per_c"), [(n, p, v) for n, p, v in zip(nodes, phase, h)])

    # Double the first kicks, each later by the kicked run's shift so far: the ring, late by
    # twice that shift, then meets each kick at the kicked run's phase.
    late = np.concatenate([[0.0], np.cumsum(shift)])[:LINEAR_KICKS]
    doubled_times = times[:LINEAR_KICKS] + late
    write_kicks(isf_dirs[2], 2, doubled_times)

    # ring noise at the cycle's bias points, beside the doubled run
    points = bias_points(ref, vdd, period)
    run_dir = spice.prepare(out / "ring_noise", c, {"code": code})
    (run_dir / "jitter_ring_points.spice").write_text(ring_points_control(points))
    with ThreadPoolExecutor(max(1, a.jobs)) as pool:
        noise_job = pool.submit(run, (HERE / "jitter_ring_noise.sp", run_dir))
        doubled_job = pool.submit(run, (HERE / "jitter_isf.sp", isf_dirs[2]))
        log = noise_job.result()
        doubled_job.result()
    if log.count(" done") < PHASES:
        raise spice.SpiceError(f"ring noise deck stopped early (see {run_dir / 'jitter_ring_noise.log'})")
    doubled = isf_wave(isf_dirs[2], doubled_times[-1])
    double, _ = measure.kick_shifts(ref_edges[ref_edges < doubled_times[-1] + KICK_SPACING],
                                    fb_edges(doubled, vdd), doubled_times, period, GUARD)
    phase2 = measure.kick_phases(measure.crossings(doubled["time"], doubled["v(fb)"], vdd / 2),
                                 doubled_times, period)
    slip = np.max(np.abs((phase2 - phase[:LINEAR_KICKS] + 0.5) % 1 - 0.5)) * period
    single = shift[:LINEAR_KICKS]
    # linearity: the doubled kicks' change of sum h^2, and the worst of the larger kicks
    linearity = 100 * (np.sum((double / 2) ** 2) / np.sum(single ** 2) - 1)
    big = np.abs(single) > 0.25 * np.max(np.abs(shift))
    worst = 100 * np.max(np.abs(double[big] / (2 * single[big]) - 1))
    white, flicker = ring_tables(run_dir, 1 / period)
    write_csv(out / "ring_white.csv", ("node", "phase", "s_a2_hz"), white)
    write_csv(out / "ring_flicker.csv", ("node", "phase", "device", "k_a2"), flicker)
    say(f"jitter {name}: ring noise at {PHASES} bias points, doubled kicks within {slip * 1e12:.2f} ps "
        f"of the kicked run's phases ({(time.time() - t1) / 60:.1f} min)")

    # converter referred to vc, pump split into white and flicker
    fig = spice.figures(logs[2] + logs[3])
    f, conv = noise_total(out / "v2i" / "v2i.raw", "n.xv.")
    # Refer the cells' current noise to vc by the converter's gain at the lowest frequency:
    # the ring follows its current, and dividing by the falling gain above the regulation
    # loop's bandwidth would inflate the high-frequency part.
    w = spice.read_raw(out / "v2i" / "v2i.raw")
    gain2 = w["onoise_spectrum"][0] ** 2 / w["inoise_spectrum"][0] ** 2
    write_csv(out / "converter.csv", ("f_hz", "s_v2_hz"), zip(f, conv / gain2))
    f, pump_white, pump_flicker = pump_table(out / "cp" / "cp.raw")
    write_csv(out / "pump.csv", ("f_hz", "s_white_a2_hz", "s_flicker_a2_hz"), zip(f, pump_white, pump_flicker))
    up, dn = fig["pump_up"][0], -fig["pump_down"][0]
    ip, i_n = fig["cell_up"][0], fig["cell_down"][0]
    _, _, wup, wdn = modelfit.parse_pump(pump_log, [vc])
    t_on = float(np.mean([wup[0], wdn[0]]))
    icp = (up + dn) / 2
    if not (up > 0 and dn > 0 and t_on > 0):
        raise spice.SpiceError(f"pump: up {up:g} A, down {dn:g} A, on time {t_on:g} s")

    # the estimate
    label = f"{name} ({c['process']}, {vdd:g} V, {c['temp']:g} C), k = {code}, schematic"
    (out / "loop.json").write_text(json.dumps({
        "f_out_hz": 1 / period, "n_div": loop.N_DIV, "k_t_s_per_v": k_t, "icp_a": icp, "c_f_f": cf,
        "t_on_s": t_on, "label": label}, indent=1) + "\n")
    plot = a.plot or str(out / f"jitter_{name}.png")
    p = subprocess.run([sys.executable, str(spice.ROOT / "scripts" / "jitter.py"), str(out), "--plot", plot],
                       capture_output=True, text=True)
    print(p.stdout, end="", flush=True)
    if p.returncode != 0:
        print(p.stderr, file=sys.stderr)
        raise SystemExit(f"jitter {name}: scripts/jitter.py failed")
    print(f"code = {code}")
    print(f"vc_v = {vc:.5f}")
    print(f"f_ring_ghz = {1e-9 / period:.4f}")
    print(f"k_t_ps_per_mv = {k_t * 1e9:.4f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"icp_up_down_ratio = {up / dn:.4f}")
    print(f"cell_current_ua = {(ip + i_n) / 2 * 1e6:.2f}")
    print(f"cf_pf = {cf * 1e12:.4f}")
    print(f"t_on_ps = {t_on * 1e12:.2f}")
    print(f"isf_kicks = {len(times)}")
    print(f"isf_linearity_pct = {linearity:.2f}")
    print(f"isf_linearity_worst_pct = {worst:.2f}")
    print(f"isf_settle_ps = {np.max(np.abs(residual)) * 1e12:.4f}")
    print(f"isf_doubled_slip_ps = {slip * 1e12:.3f}")
    print(f"jitter_minutes = {(time.time() - t0) / 60:.2f}")


if __name__ == "__main__":
    main()
