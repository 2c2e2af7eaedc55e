#!/usr/bin/env python3
"""Line bench: tuning curves of the open-loop ring at the preset taps, nominal and over mismatch seeds."""
import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import mismatch  # noqa: E402
import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
CODES = 63
# bank A goes 15 -> 16 at k 30 -> 31, bank B at k 31 -> 32
CARRIES = [(30, 31), (31, 32)]
CARRY_CODES = range(29, 34)
# pairs measured under mismatch besides the ends and carries: nominal step at
# least this share of the largest, or overlap at most this multiple of the least
STEP_SHARE = 0.75
OVERLAP_SHARE = 1.25
# converter nodes whose start state the mismatch runs take from the nominal devices
START_NODES = ("vbp", "vbn", "ib", "xv.o1", "xv.s", "xv.da", "xv.tail", "xv.nt")
# mismatch slots (s): start, wait after a change of one code or a jump; each
# slot then holds three of its code's nominal periods at vl, with 20 % to spare
START = 4e-9
SETTLE_COLD = 45e-9
# A seed whose converter sits 10 % off the nominal current slews there from the
# nominal state for about 20 ns (ff, -40 C, seed 13), so the first code waits
# that long; the run reads its first code again at the end to show the drift.
SETTLE = 20e-9
WAIT = 0.3e-9
WAIT_JUMP = 1.0e-9
SPARE = 1.2
# A 4 ps step moves a code's frequency by up to 0.1 % after a code change, a fifth
# of a step, so the mismatch runs take 2 ps.
TSTEP = "2p"
# instances that get mismatch, with their parameter overrides
MISMATCH = {"xlad": ("mdll_vref", {}), "xv": ("mdll_v2i", {}), "xm": ("mdll_injmux", {}),
            "x1": ("mdll_csinv", {}), "x2": ("mdll_csinv", {}),
            "xba": ("mdll_capbank", {}), "xbb": ("mdll_capbank", {"cap": 3})}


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


def run_start(c, out, level, plan):
    """The converter's settled state at one tap and the first code, nominal devices.

    Where the operating point fails (the ring's DC point at -40 C), the run
    starts from zero and waits as long as the nominal bench does."""
    edge = ("lo", "hi")[level]
    for cold in (False, True):
        run_dir = spice.prepare(out / (f"start_{edge}" + ("_cold" if cold else "")), c, {"level": level})
        (run_dir / "line_mc_codes.spice").write_text(code_sources(plan[:1]))
        (run_dir / "line_mc_control.spice").write_text(start_control(SETTLE_COLD if cold else START, cold))
        try:
            text = spice.run((HERE / "line_mc.sp").read_text(), run_dir, "line_mc", niceness=0)
        except spice.SpiceError as exc:
            if cold:
                raise
            print(f"  start at v{'lh'[level]}: no operating point, starting from zero ({exc})", flush=True)
            continue
        state = start_state(spice.figures(text))
        print(f"  start at v{'lh'[level]}: vbp {state['vbp']:.4f} V", flush=True)
        return state


def run_mc(c, out, seed, level, plan, devs, start):
    """Measured codes at one tap (level 0: vl, 1: vh) with one seed's mismatch."""
    edge = ("lo", "hi")[level]
    run_dir = spice.prepare(out / f"seed{seed}_{edge}", c, {"level": level})
    (run_dir / "line_mc_codes.spice").write_text(code_sources(plan, start))
    (run_dir / "line_mc_control.spice").write_text(mc_control(devs, seed, plan))
    started = time.time()
    text = spice.run((HERE / "line_mc.sp").read_text(), run_dir, "line_mc", niceness=0)
    print(f"  seed {seed} at v{'lh'[level]} done in {(time.time() - started) / 60:.1f} min", flush=True)
    return slot_figures(spice.figures(text), [k for k, *_ in plan[:-1]])


def main_mc(a, c, out):
    """Mismatch part: the nominal tables, then the measured codes over every seed."""
    started = time.time()
    if a.nominal:
        f_lo, f_hi = read_table(a.nominal)
        print(f"nominal tables from {a.nominal}", flush=True)
    else:
        print("nominal tables: every code at vl and vh", flush=True)
        with ThreadPoolExecutor(max_workers=min(a.jobs, 2)) as pool:
            fig = {}
            for job in [pool.submit(run_ring, c, out, level) for level in (0, 1)]:
                for name, values in job.result().items():
                    fig.setdefault(name, []).extend(values)
        f_lo, f_hi = tables(fig)
        _, overlaps, steps = figures(f_lo, f_hi)
        write_table(out / "line_table.csv", f_lo, f_hi, steps, overlaps)
    codes = list(range(CODES)) if a.codes == "all" else select_codes(f_lo, f_hi)
    plan = slots(codes, f_lo)
    devs = mismatch.devices(MISMATCH)
    seeds = list(range(1, a.seeds + 1))
    print(f"codes measured: {' '.join(map(str, codes))}", flush=True)
    print(f"{len(devs)} devices with mismatch, seeds 1 to {seeds[-1]} and nominal, "
          f"{plan[-1][3] * 1e9:.1f} ns a run, {a.jobs} processes", flush=True)
    mc_started = time.time()
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        starts = [pool.submit(run_start, c, out, level, plan) for level in (0, 1)]
        starts = [job.result() for job in starts]
        jobs = {(seed, level): pool.submit(run_mc, c, out, seed, level, plan, devs, starts[level])
                for seed in [0] + seeds for level in (0, 1)}
        runs = {key: job.result() for key, job in jobs.items()}
    drift = max(abs(d) for _, d in runs.values())
    runs = {key: f for key, (f, _) in runs.items()}
    samples = [(runs[(seed, 0)], runs[(seed, 1)]) for seed in seeds]
    figs, pair_overlap, pair_step = mc_figures(f_lo, f_hi, (runs[(0, 0)], runs[(0, 1)]), samples)

    # compare the short slots of the nominal devices with the nominal tables
    figs["slot_vs_table_pct"] = max(100 * abs(runs[(0, level)][k] / (f_lo, f_hi)[level][k] - 1)
                                 for k in codes for level in (0, 1))
    figs["first_code_drift_pct"] = drift
    figs["codes_measured"] = len(codes)
    figs["seeds"] = len(seeds)
    figs["line_mc_sim_minutes"] = (time.time() - mc_started) / 60
    figs["line_mc_minutes"] = (time.time() - started) / 60
    for name, value in figs.items():
        print(f"{name} = {value:.5g}")
    with open(out / "line_mc_pairs.csv", "w") as fh:
        fh.write("k,overlap_steps,step_pct\n")
        for k in pair_step:
            fh.write(f"{k},{pair_overlap[k]:.3f},{pair_step[k]:.4f}\n")
    with open(out / "line_mc_samples.csv", "w") as fh:
        fh.write("seed,edge," + ",".join(f"k{k}" for k in codes) + "\n")
        for seed in [0] + seeds:
            for level in (0, 1):
                row = runs[(seed, level)]
                fh.write(f"{seed},{'lh'[level]}," + ",".join(f"{row[k]:.5f}" for k in codes) + "\n")
    return 0


def run_window(c, out):
    run_dir = spice.prepare(out / "window", c)
    started = time.time()
    win = spice.figures(spice.run((HERE / "line_window.sp").read_text(), run_dir, "line_window"))
    print(f"  comparator trip points done in {(time.time() - started) / 60:.1f} min", flush=True)
    for name in ("ladder_vl", "ladder_vh", "trip_lo_v", "trip_hi_v", "hyst_lo_mv", "hyst_hi_mv"):
        if name not in win:
            raise spice.SpiceError(f"window deck printed no {name}")
    return win


def write_table(path, f_lo, f_hi, steps, overlaps):
    with open(path, "w") as fh:
        fh.write("k,f_vl_ghz,f_vh_ghz,step_vl_pct,step_vh_pct,overlap_steps\n")
        for k in range(CODES):
            tail = f"{steps[k][0]:.4f},{steps[k][1]:.4f},{overlaps[k]:.3f}" if k < CODES - 1 else ",,"
            fh.write(f"{k},{f_lo[k]:.5f},{f_hi[k]:.5f},{tail}\n")


def read_table(path):
    """f at vl and vh for every code, from a line_table.csv of the nominal bench."""
    rows = Path(path).read_text().split()
    if not rows or rows[0] != "k,f_vl_ghz,f_vh_ghz,step_vl_pct,step_vh_pct,overlap_steps":
        raise ValueError(f"{path} is not a line table")
    f_lo, f_hi = [], []
    for n, row in enumerate(rows[1:]):
        cells = row.split(",")
        if len(cells) != 6 or int(cells[0]) != n:
            raise ValueError(f"{path}: row {n + 1} is garbled")
        f_lo.append(float(cells[1]))
        f_hi.append(float(cells[2]))
    figures(f_lo, f_hi)
    return f_lo, f_hi


def select_codes(f_lo, f_hi):
    """Codes that mismatch can move to a figure, from the nominal tables.

    The ends give the range, the carries their overlap and step; besides those,
    every pair whose nominal step is near the largest or whose overlap is near
    the least."""
    _, overlaps, steps = figures(f_lo, f_hi)
    largest = max(max(abs(s) for s in pair) for pair in steps)
    least = min(overlaps)
    codes = {0, CODES - 1, *CARRY_CODES}
    for k in range(CODES - 1):
        if max(abs(s) for s in steps[k]) >= STEP_SHARE * largest or overlaps[k] - least <= (OVERLAP_SHARE - 1) * abs(least):
            codes |= {k, k + 1}
    return sorted(codes)


def slots(codes, f_lo):
    """(code, change, read, end) of each slot in s; the first code holds from 0
    and comes again at the end.

    f_lo gives each code's nominal frequency at vl (GHz), the slower tap."""
    out, t = [], 0.0
    codes = list(codes) + [codes[0]]
    for n, k in enumerate(codes):
        if not f_lo[k] > 0:
            raise ValueError(f"nominal frequency of k={k} is {f_lo[k]}")
        wait = SETTLE if n == 0 else WAIT if abs(k - codes[n - 1]) == 1 else WAIT_JUMP
        window = SPARE * 3 / (f_lo[k] * 1e9)
        out.append((k, t, t + wait, t + wait + window))
        t += wait + window
    return out


def bank_bits(k):
    """The ten code bits (a0..a4, b0..b4) of line code k: A = ceil(k/2), B = floor(k/2)."""
    if not 0 <= k < CODES:
        raise ValueError(f"line code {k} outside 0..{CODES - 1}")
    a, b = (k + 1) // 2, k // 2
    return [(a >> i) & 1 for i in range(5)] + [(b >> i) & 1 for i in range(5)]


def code_sources(plan, start=None):
    """Piecewise-linear code bits, 20 ps edges centred on each change, and the
    converter's start state."""
    names = [f"a{i}" for i in range(5)] + [f"b{i}" for i in range(5)]
    bits = [bank_bits(k) for k, *_ in plan]
    lines = []
    for n, name in enumerate(names):
        points = [f"0 {{{bits[0][n]}*vdd}}"]
        for s in range(1, len(plan)):
            if bits[s][n] != bits[s - 1][n]:
                t = plan[s][1]
                points += [f"{(t - 10e-12) * 1e9:.4f}n {{{bits[s - 1][n]}*vdd}}",
                           f"{(t + 10e-12) * 1e9:.4f}n {{{bits[s][n]}*vdd}}"]
        lines.append(f"V{name} {name}_in 0 pwl({' '.join(points)})")
        lines.append(f"X{name} {name}_in {name} {name}b vdd 0 linebit")
    if start:
        lines.append(".ic " + " ".join(f"v({node})={v:.6f}" for node, v in start.items()))
    return "\n".join(lines) + "\n"


def start_control(settle, cold):
    """Nominal devices from the operating point (or from zero, cold) to the converter's
    settled state at the first code, printed node by node."""
    lines = [".control", "option method=trap rshunt=1e10", "set noaskquit",
             f"tran {TSTEP} {(settle + 20e-12) * 1e9:.4f}n" + (" uic" if cold else "")]
    for n, node in enumerate(START_NODES):
        lines += [f"meas tran v{n} find v({node}) at={settle * 1e9:.4f}n",
                  f'echo "start_{n} = $&v{n}"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def start_state(fig):
    """{node: voltage} from a start run's figures."""
    out = {}
    for n, node in enumerate(START_NODES):
        v = fig.get(f"start_{n}")
        if not v or len(v) != 1 or not math.isfinite(v[0]):
            raise spice.SpiceError(f"start run gave no voltage of {node}")
        out[node] = v[0]
    return out


def mc_control(devs, seed, plan):
    """One seed's draw, its transient from the set start state and a frequency
    and overrun for each slot."""
    tstop = plan[-1][3] + 20e-12
    lines = [".control", "option method=trap rshunt=1e10", "set noaskquit"]
    lines += mismatch.draw(devs, seed)
    lines += ["let thr = @vdd[dc]/2", f"tran {TSTEP} {tstop * 1e9:.4f}n uic"]
    for n, (k, _, read, end) in enumerate(plan):
        name = "again" if n == len(plan) - 1 else k
        lines += [f"meas tran ta when v(fb)=$&thr rise=1 td={read * 1e9:.4f}n",
                  f"meas tran tb when v(fb)=$&thr rise=3 td={read * 1e9:.4f}n",
                  "let f = 2/(tb - ta)/1e9",
                  f"let ov = tb gt {end * 1e9:.4f}e-9",
                  f'echo "f_{name} = $&f"',
                  f'echo "overrun_{name} = $&ov"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def slot_figures(fig, codes):
    """{code: f in GHz} of one run's log figures, every slot read inside its time,
    and the first code's drift over the run in %."""
    out = {}
    for k in list(codes) + ["again"]:
        f, over = fig.get(f"f_{k}"), fig.get(f"overrun_{k}")
        if not f or len(f) != 1 or not (math.isfinite(f[0]) and f[0] > 0):
            raise spice.SpiceError(f"mismatch run gave no single frequency for k={k}")
        if not over or len(over) != 1 or over[0] != 0:
            raise spice.SpiceError(f"k={k}: the measurement ran past its slot")
        out[k] = f[0]
    drift = 100 * (out.pop("again") / out[codes[0]] - 1)
    return out, drift


def mc_figures(f_lo, f_hi, nominal, samples):
    """Mismatch figures, each the worse of nominal devices and its mismatch figure.

    f_lo, f_hi are the nominal tables of every code; nominal and each of samples
    are ({k: f at vl}, {k: f at vh}) over the measured codes, nominal from the
    same slots as the seeds."""
    if len(samples) < 2:
        raise ValueError("mismatch figures need two or more seeds")
    _, overlaps, steps = figures(f_lo, f_hi)
    codes = sorted(nominal[0])
    for lo, hi in [nominal] + list(samples):
        if sorted(lo) != codes or sorted(hi) != codes:
            raise ValueError("the runs measured different codes")
    if CODES - 1 not in codes or 0 not in codes:
        raise ValueError("the mismatch runs measured neither end of the line")
    pairs = [k for k in codes if k + 1 in codes]
    if any(a not in pairs for a, _ in CARRIES):
        raise ValueError("the mismatch runs did not measure both carries")

    def overlap(run, k):
        lo, hi = run
        return overlap_steps(lo[k], hi[k], lo[k + 1], hi[k + 1])

    def step(run, k, edge):
        f = run[edge]
        return step_pct(f[k], f[k + 1])

    out = {
        "f_min_ghz": max(nominal[0][CODES - 1], mismatch.worst([lo[CODES - 1] for lo, _ in samples], "high")),
        "f_max_ghz": min(nominal[1][0], mismatch.worst([hi[0] for _, hi in samples], "low")),
    }
    pair_overlap, pair_step, spread = {}, {}, {"overlap": 0.0, "step": 0.0}
    for k in pairs:
        o = [overlap(run, k) for run in samples]
        pair_overlap[k] = min(overlap(nominal, k), mismatch.worst(o, "low"))
        spread["overlap"] = max(spread["overlap"], mismatch.sigma(o))
        pair_step[k] = 0.0
        for edge in (0, 1):
            s = [step(run, k, edge) for run in samples]
            pair_step[k] = max(pair_step[k], abs(step(nominal, k, edge)),
                               mismatch.worst(s, "high"), -mismatch.worst(s, "low"))
            spread["step"] = max(spread["step"], mismatch.sigma(s))
    rest = [k for k in range(CODES - 1) if k not in pair_step]
    out["overlap_min"] = min([pair_overlap[k] for k in pairs] + [overlaps[k] for k in rest])
    out["overlap_carry"] = min(pair_overlap[a] for a, _ in CARRIES)
    out["step_max_mismatch_pct"] = max(pair_step.values())
    out["step_carry_mismatch_pct"] = max(pair_step[a] for a, _ in CARRIES)

    # the pairs left out must not reach the figures within three of the largest sigmas
    reach_step = max((max(abs(x) for x in steps[k]) for k in rest), default=0.0) + 3 * spread["step"]
    reach_overlap = min((overlaps[k] for k in rest), default=math.inf) - 3 * spread["overlap"]
    out["step_sigma_max_pct"] = spread["step"]
    out["unmeasured_step_reach_pct"] = reach_step
    tol = 1e-9
    out["selection_covers"] = float(reach_step <= out["step_max_mismatch_pct"] + tol
                                    and reach_overlap >= min(pair_overlap.values()) - tol)
    return out, pair_overlap, pair_step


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
    ap.add_argument("--mismatch", action="store_true", help="the mismatch part over seeds 1 to --seeds")
    ap.add_argument("--codes", choices=("selected", "all"), default="selected",
                    help="codes measured under mismatch")
    ap.add_argument("--seeds", type=int, default=20)
    ap.add_argument("--nominal", help="line_table.csv of the nominal bench at this corner (else it is run)")
    a = ap.parse_args()
    c = spice.env_corner() or spice.corner(a.corner, a.temp)
    tag = f"{c['name']}_{c['temp']:g}"
    out = Path(a.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / f"line_{tag}")
    out.mkdir(parents=True, exist_ok=True)
    if a.mismatch:
        print(f"line bench at {c['name']}, {c['temp']:g} C, vdd {c['vdd']} V, mismatch over "
              f"{a.seeds} seeds, {a.codes} codes", flush=True)
        try:
            return main_mc(a, c, out)
        except (spice.SpiceError, ValueError) as exc:
            print(f"FAILED: {exc}", file=sys.stderr)
            return 1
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
    write_table(out / "line_table.csv", f_lo, f_hi, steps, overlaps)
    plot(f_lo, f_hi, vl, vh, out / f"line_{tag}.png",
         f"Lamtic ring tuning curves, {c['name']} {c['temp']:g} C (line bench)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
