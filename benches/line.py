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
# codes of the sign-off form at each tap (0: vl, 1: vh): the end code that sets
# the range there, and the carries with their neighbours
END_CODES = {0: [*CARRY_CODES, CODES - 1], 1: [0, *CARRY_CODES]}
# ring deck slots: the deck's own, then a longer one for a tap whose slowest codes overrun
RING_SLOTS = ("1.8n", "2.6n")
# converter and ladder nodes that a mismatch run starts from
START_NODES = ("vbp", "vbn", "ib", "xv.o1", "xv.s", "xv.da", "xv.tail", "xv.nt",
               "vl", "vm", "vh", "vlc", "vhc")
# instances of the converter start deck
START_INSTANCES = ("xlad", "xv")
# Mismatch runs (s). The ring's ripple moves the converter off its operating point
# by millivolts of o1, and a millivolt moves a code by about 3 %, so a seed starts
# from its own point plus the nominal devices' running shift (doc/notes/94). A run
# whose first code drifts past DRIFT_LIMIT (%) between its two reads runs again
# with SETTLE.
NOMINAL_WAIT = 20e-9
START_WAIT = {0: 8e-9, 1: 4e-9}
SETTLE = 20e-9
DRIFT_LIMIT = 0.01
START_TIME = 200e-9
WAIT = 0.3e-9
WAIT_JUMP = 1.0e-9
SPARE = 1.2
# A 4 ps step moves a code's frequency by up to 0.1 % after a code change, a fifth
# of a step, so the mismatch runs take 2 ps. A run that stops on "timestep too
# small" inside a slot is run again at 1.9 ps.
TSTEP = "2p"
TSTEP_RETRY = "1.9p"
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
    """Overlap of two adjacent codes' ranges (b the next code), in steps.

    The overlap is the common part of the two ranges, divided by the larger of
    the two steps at vl and at vh. Where b is slower at neither edge (a
    non-monotonic pair) the steps count by their size, so the pair still gets
    a figure; its steps show it."""
    step = max(lo_a - lo_b, hi_a - hi_b)
    if step > 0:
        return (hi_b - lo_a) / step
    size = max(abs(lo_a - lo_b), abs(hi_a - hi_b))
    if not size > 0:
        raise ValueError(f"codes read the same frequency at both edges ({lo_a}, {hi_a})")
    return (hi_a - lo_b) / size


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
    """Every code at one preset tap (level 0: vl, 1: vh), in one ngspice run.

    A tap whose slowest codes run past the 1.8 ns slots (below about 2.1 GHz, as at
    ss with doubled wire loads) runs again with longer slots."""
    edge = ("lo", "hi")[level]
    for slot in RING_SLOTS:
        run_dir = spice.prepare(out / f"ring_{edge}", c, {"level": level, "tslot": slot})
        started = time.time()
        text = spice.run((HERE / "line_ring.sp").read_text(), run_dir, "line_ring")
        print(f"  codes 0..62 at v{'lh'[level]} with {slot} slots done in {(time.time() - started) / 60:.1f} min",
              flush=True)
        fig = {}
        for name, values in spice.figures(text).items():
            if name.startswith("f_"):
                name = f"f_{edge}_{name[2:]}"
            elif name.startswith("overrun_"):
                name = f"overrun_{edge}_{name[8:]}"
            fig[name] = values
        late = [k for k in range(CODES) if fig.get(f"overrun_{edge}_{k}", [0])[0] != 0]
        if not late:
            break
        print(f"  codes {late[0]} to {late[-1]} at v{'lh'[level]} ran past their {slot} slots", flush=True)
    return fig


def run_starts(c, out, seeds, devs):
    """Where each seed's ladder and converter settle at both taps without the ring,
    in one run of the converter start deck."""
    run_dir = spice.prepare(out / "start", c)
    (run_dir / "line_start_control.spice").write_text(start_control(devs, seeds))
    started = time.time()
    text = spice.run((HERE / "line_start.sp").read_text(), run_dir, "line_start", niceness=0)
    states = start_states(spice.figures(text), seeds)
    print(f"  converter start states of {len(seeds)} runs at both taps done in "
          f"{(time.time() - started) / 60:.1f} min", flush=True)
    return states


def run_mc(c, out, seed, level, codes, f_tap, devs, start, wait, name="first"):
    """Measured codes at one tap (level 0: vl, 1: vh) with one seed's mismatch:
    ({code: f}, first code's drift in %, converter state, minutes)."""
    edge = ("lo", "hi")[level]
    plan = slots(codes, f_tap, wait)
    run_dir = spice.prepare(out / f"seed{seed}_{edge}" / name, c, {"level": level})
    (run_dir / "line_mc_codes.spice").write_text(code_sources(plan, start))
    started = time.time()
    for tstep in (TSTEP, TSTEP_RETRY):
        (run_dir / "line_mc_control.spice").write_text(mc_control(devs, seed, plan, tstep))
        try:
            text = spice.run((HERE / "line_mc.sp").read_text(), run_dir, "line_mc", niceness=0)
            break
        except spice.SpiceError:
            log = (run_dir / "line_mc.log").read_text(errors="replace").lower()
            if tstep == TSTEP_RETRY or "timestep too small" not in log:
                raise
            print(f"  seed {seed} at v{'lh'[level]}, {name} run: timestep too small, again at {TSTEP_RETRY}",
                  flush=True)
    minutes = (time.time() - started) / 60
    fig = spice.figures(text)
    f, drift = slot_figures(fig, plan)
    print(f"  seed {seed} at v{'lh'[level]}, {name} run: drift {drift:+.4f} %, {minutes:.2f} min", flush=True)
    return f, drift, start_state(fig, "state"), minutes


def run_seed(c, out, seed, level, codes, f_tap, devs, start):
    """One seed at one tap, again with the long wait where its first code drifted.
    Returns ({code: f}, drift, minutes, runs)."""
    f, drift, _, minutes = run_mc(c, out, seed, level, codes, f_tap, devs, start, START_WAIT[level])
    if abs(drift) <= DRIFT_LIMIT:
        return f, drift, minutes, 1
    f, drift, _, more = run_mc(c, out, seed, level, codes, f_tap, devs, start, SETTLE, "settle")
    return f, drift, minutes + more, 2


def mc_codes(form, f_lo, f_hi):
    """{level: codes} measured under mismatch at each tap."""
    if form == "ends":
        return {level: list(codes) for level, codes in END_CODES.items()}
    codes = list(range(CODES)) if form == "all" else select_codes(f_lo, f_hi)
    return {0: codes, 1: codes}


def main_mc(a, c, out, f_lo, f_hi):
    """Mismatch part: the measured codes at both taps over every seed."""
    started = time.time()
    codes = mc_codes(a.codes, f_lo, f_hi)
    plans = {level: slots(codes[level], (f_lo, f_hi)[level], START_WAIT[level]) for level in (0, 1)}
    devs = mismatch.devices(MISMATCH)
    seeds = list(range(1, a.seeds + 1))
    for level in (0, 1):
        print(f"codes measured at v{'lh'[level]}: {' '.join(map(str, codes[level]))}, "
              f"{plans[level][-1][3] * 1e9:.1f} ns a run", flush=True)
    print(f"{len(devs)} devices with mismatch, seeds 1 to {seeds[-1]} and nominal, "
          f"{a.jobs} processes", flush=True)
    starts = run_starts(c, out, [0] + seeds, devs)

    # run the nominal devices first, for the converter's running shift at each tap
    taps = {level: (codes[level], (f_lo, f_hi)[level]) for level in (0, 1)}
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        jobs = {level: pool.submit(run_mc, c, out, 0, level, *taps[level], devs, starts[(0, level)], NOMINAL_WAIT)
                for level in (0, 1)}
        runs, shift = {}, {}
        for level, job in jobs.items():
            f, drift, state, minutes = job.result()
            runs[(0, level)] = (f, drift, minutes, 1)
            shift[level] = {node: state[node] - starts[(0, level)][node] for node in START_NODES}
        print("running shift of o1 from the operating point: " + ", ".join(
            f"{shift[level]['xv.o1'] * 1e3:+.2f} mV at v{'lh'[level]}" for level in (0, 1)), flush=True)
        jobs = {(seed, level): pool.submit(run_seed, c, out, seed, level, *taps[level], devs,
                                           {node: v + shift[level][node] for node, v in starts[(seed, level)].items()})
                for seed in seeds for level in (0, 1)}
        runs.update({key: job.result() for key, job in jobs.items()})
    drift = max(abs(d) for _, d, _, _ in runs.values())
    run_minutes = [m for _, _, m, _ in runs.values()]
    again = sum(n > 1 for *_, n in runs.values())
    runs = {key: f for key, (f, *_) in runs.items()}
    samples = [(runs[(seed, 0)], runs[(seed, 1)]) for seed in seeds]
    figs, pair_overlap, pair_step = mc_figures(f_lo, f_hi, (runs[(0, 0)], runs[(0, 1)]), samples)

    # compare the nominal devices' slots with the nominal tables
    figs["slot_vs_table_pct"] = max(100 * abs(runs[(0, level)][k] / (f_lo, f_hi)[level][k] - 1)
                                    for level in (0, 1) for k in codes[level])
    figs["first_code_drift_pct"] = drift
    figs["seed_runs_long_wait"] = again
    figs["codes_measured_vl"] = len(codes[0])
    figs["codes_measured_vh"] = len(codes[1])
    figs["seeds"] = len(seeds)
    figs["line_mc_run_minutes_max"] = max(run_minutes)
    figs["line_mc_minutes"] = (time.time() - started) / 60
    for name, value in figs.items():
        print(f"{name} = {value:.5g}")
    with open(out / "line_mc_pairs.csv", "w") as fh:
        fh.write("k,overlap_steps,step_pct,step_least_pct\n")
        for k in pair_step:
            fh.write(f"{k},{pair_overlap[k]:.3f},{pair_step[k][0]:.4f},{pair_step[k][1]:.4f}\n")
    with open(out / "line_mc_samples.csv", "w") as fh:
        fh.write("seed,edge,k,f_ghz\n")
        for seed in [0] + seeds:
            for level in (0, 1):
                for k in codes[level]:
                    fh.write(f"{seed},{'lh'[level]},{k},{runs[(seed, level)][k]:.6f}\n")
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


def slots(codes, f_tap, start_wait):
    """(code, change, read, end) of each slot in s. The first code holds from 0
    and is read twice, after start_wait and straight after that.

    f_tap gives each code's nominal frequency at the run's tap (GHz)."""
    out, t = [], 0.0
    codes = [codes[0]] + list(codes)
    for n, k in enumerate(codes):
        if not f_tap[k] > 0:
            raise ValueError(f"nominal frequency of k={k} is {f_tap[k]}")
        wait = start_wait if n == 0 else 0.0 if n == 1 else WAIT if abs(k - codes[n - 1]) == 1 else WAIT_JUMP
        window = SPARE * 3 / (f_tap[k] * 1e9)
        out.append((k, 0.0 if n == 1 else t, t + wait, t + wait + window))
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


def start_control(devs, seeds):
    """Every seed's draw on the converter and ladder, and where they settle at each
    tap from zero, printed node by node with o1's change over the last 10 ns.

    A transient stands in for the operating point, which fails with some seeds
    (seed 4 at ff, -40 C); the converter alone settles within START_TIME."""
    end = START_TIME * 1e9
    lines = [".control", "option method=trap", "set noaskquit"]
    for seed in seeds:
        lines += mismatch.draw(devs, seed, only=START_INSTANCES)
        for level in (0, 1):
            lines += [f"alter @vlev[dc] = {level}", f"tran 0.2n {end:g}n uic"]
            for n, node in enumerate(START_NODES):
                lines += [f"meas tran m avg v({node}) from={end - 1:g}n to={end:g}n",
                          f'echo "start_{seed}_{level}_{n} = $&m"']
            lines += [f"meas tran early find v(xv.o1) at={end - 10:g}n",
                      f"meas tran late find v(xv.o1) at={end:g}n",
                      "let move = abs(late - early)*1e3",
                      f'echo "start_move_{seed}_{level} = $&move"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def start_state(fig, prefix):
    """{node: voltage} from a run's figures prefix_0, prefix_1, ..."""
    out = {}
    for n, node in enumerate(START_NODES):
        v = fig.get(f"{prefix}_{n}")
        if not v or len(v) != 1 or not math.isfinite(v[0]):
            raise spice.SpiceError(f"run gave no single voltage of {node} ({prefix}_{n})")
        out[node] = v[0]
    return out


def start_states(fig, seeds):
    """{(seed, level): {node: voltage}} from the start run's figures."""
    out = {}
    for seed in seeds:
        for level in (0, 1):
            state = {}
            for n, node in enumerate(START_NODES):
                v = fig.get(f"start_{seed}_{level}_{n}")
                if not v or len(v) != 1 or not math.isfinite(v[0]):
                    raise spice.SpiceError(f"start run gave no single voltage of {node} "
                                           f"for seed {seed} at v{'lh'[level]}")
                state[node] = v[0]
            move = fig.get(f"start_move_{seed}_{level}")
            if not move or len(move) != 1 or not move[0] < 0.1:
                raise spice.SpiceError(f"converter of seed {seed} at v{'lh'[level]} had not settled "
                                       f"in the start run (o1 moved {move} mV over its last 10 ns)")
            out[(seed, level)] = state
    return out


def mc_control(devs, seed, plan, tstep=TSTEP):
    """One seed's draw, its transient from the set start state and a frequency
    and overrun for each slot."""
    tstop = plan[-1][3] + 20e-12
    lines = [".control", "option method=trap rshunt=1e10", "set noaskquit"]
    lines += mismatch.draw(devs, seed)
    # keep only what the measurements read
    lines += ["save v(fb) " + " ".join(f"v({node})" for node in START_NODES)]
    lines += ["let thr = @vdd[dc]/2", f"tran {tstep} {tstop * 1e9:.4f}n uic"]
    lines += slot_measures(plan)
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def slot_measures(plan, tag=""):
    """Control lines that print the converter's running state over the second slot and a
    frequency and overrun for each slot; tag goes before each figure's code."""
    lines = []
    for n, node in enumerate(START_NODES):
        lines += [f"meas tran m{n} avg v({node}) from={plan[1][2] * 1e9:.4f}n to={plan[1][3] * 1e9:.4f}n",
                  f'echo "state_{tag}{n} = $&m{n}"']
    for n, (k, _, read, end) in enumerate(plan):
        name = "again" if n == 1 else k
        lines += [f"meas tran ta when v(fb)=$&thr rise=1 td={read * 1e9:.4f}n",
                  f"meas tran tb when v(fb)=$&thr rise=3 td={read * 1e9:.4f}n",
                  "let f = 2/(tb - ta)/1e9",
                  f"let ov = tb gt {end * 1e9:.4f}e-9",
                  f'echo "f_{tag}{name} = $&f"',
                  f'echo "overrun_{tag}{name} = $&ov"']
    return lines


def slot_figures(fig, plan):
    """{code: f in GHz} of one run's log figures, every slot read inside its time,
    and the first code's drift between its two reads in %."""
    out = {}
    names = [plan[0][0], "again"] + [k for k, *_ in plan[2:]]
    for k in names:
        f, over = fig.get(f"f_{k}"), fig.get(f"overrun_{k}")
        if not f or len(f) != 1 or not (math.isfinite(f[0]) and f[0] > 0):
            raise spice.SpiceError(f"mismatch run gave no single frequency for k={k}")
        if not over or len(over) != 1 or over[0] != 0:
            raise spice.SpiceError(f"k={k}: the measurement ran past its slot")
        out[k] = f[0]
    drift = 100 * (out.pop("again") / out[plan[0][0]] - 1)
    return out, drift


def mc_figures(f_lo, f_hi, nominal, samples):
    """Mismatch figures, each the worse of nominal devices and its mismatch figure.

    f_lo, f_hi are the nominal tables of every code; nominal and each of samples
    are ({k: f at vl}, {k: f at vh}) over the codes measured at each tap, nominal
    from the same slots as the seeds. A pair counts as measured where both its
    codes were measured at both taps."""
    if len(samples) < 2:
        raise ValueError("mismatch figures need two or more seeds")
    _, overlaps, steps = figures(f_lo, f_hi)
    codes = (sorted(nominal[0]), sorted(nominal[1]))
    for lo, hi in [nominal] + list(samples):
        if (sorted(lo), sorted(hi)) != codes:
            raise ValueError("the runs measured different codes")
    if CODES - 1 not in codes[0] or 0 not in codes[1]:
        raise ValueError("the mismatch runs measured neither end of the line")
    pairs = [k for k in codes[0] if {k, k + 1} <= set(codes[0]) & set(codes[1])]
    if any(a not in pairs for a, _ in CARRIES):
        raise ValueError("the mismatch runs did not measure both carries at both taps")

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
    below = 0
    for k in pairs:
        o = [overlap(run, k) for run in samples]
        pair_overlap[k] = min(overlap(nominal, k), mismatch.worst(o, "low"))
        spread["overlap"] = max(spread["overlap"], mismatch.sigma(o))
        largest, least = 0.0, math.inf
        for edge in (0, 1):
            s = [step(run, k, edge) for run in samples]
            largest = max(largest, abs(step(nominal, k, edge)),
                          mismatch.worst(s, "high"), -mismatch.worst(s, "low"))
            least = min(least, step(nominal, k, edge), mismatch.worst(s, "low"))
            below += sum(x <= 0 for x in s)
            spread["step"] = max(spread["step"], mismatch.sigma(s))
        pair_step[k] = (largest, least)
    rest = [k for k in range(CODES - 1) if k not in pair_step]
    out["overlap_min"] = min([pair_overlap[k] for k in pairs] + [overlaps[k] for k in rest])
    out["overlap_carry"] = min(pair_overlap[a] for a, _ in CARRIES)
    out["step_max_mismatch_pct"] = max(largest for largest, _ in pair_step.values())
    out["step_carry_mismatch_pct"] = max(pair_step[a][0] for a, _ in CARRIES)
    out["step_least_mismatch_pct"] = min(least for _, least in pair_step.values())
    out["nonmonotonic_samples"] = float(below)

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


def main_nominal(a, c, out, tag):
    """Nominal part: every code at both taps and the comparators' trip points."""
    started = time.time()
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
    vl, vh = fig["vc_tap"]
    figs["window_lo_v"], figs["window_hi_v"] = vl, vh
    figs["cmp_trip_lo_v"] = win["trip_lo_v"][0]
    figs["cmp_trip_hi_v"] = win["trip_hi_v"][0]
    figs["hyst_lo_mv"] = win["hyst_lo_mv"][0]
    figs["hyst_hi_mv"] = win["hyst_hi_mv"][0]
    figs["line_minutes"] = (time.time() - started) / 60
    for name, value in figs.items():
        print(f"{name} = {value:.5g}", flush=True)
    write_table(out / "line_table.csv", f_lo, f_hi, steps, overlaps)
    plot(f_lo, f_hi, vl, vh, out / f"line_{tag}.png",
         f"Lamtic ring tuning curves, {c['name']} {c['temp']:g} C (line bench)")
    return f_lo, f_hi


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--jobs", type=int, default=1, help="ngspice processes at once (sign-off runs several side by side)")
    ap.add_argument("--out", help="run folder (default: $SIGNOFF_DIR or build/line_<corner>_<temp>)")
    ap.add_argument("--part", choices=("nominal", "mismatch", "both"), default="nominal",
                    help="nominal devices, the mismatch part, or the one and then the other")
    ap.add_argument("--codes", choices=("ends", "selected", "all"), default="ends",
                    help="codes measured under mismatch: end codes and carries, the share rule's, every code")
    ap.add_argument("--seeds", type=int, default=20)
    ap.add_argument("--nominal", help="line_table.csv of the nominal bench at this corner, for the mismatch part")
    a = ap.parse_args()
    c = spice.env_corner() or spice.corner(a.corner, a.temp)
    tag = f"{c['name']}_{c['temp']:g}"
    out = Path(a.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / f"line_{tag}")
    out.mkdir(parents=True, exist_ok=True)
    parts = {"nominal": "nominal devices", "mismatch": f"mismatch over {a.seeds} seeds, {a.codes} codes",
             "both": f"nominal devices, then mismatch over {a.seeds} seeds, {a.codes} codes"}
    print(f"line bench at {c['name']}, {c['temp']:g} C, vdd {c['vdd']} V, {parts[a.part]}", flush=True)
    try:
        if a.part == "mismatch" and a.nominal:
            f_lo, f_hi = read_table(a.nominal)
            print(f"nominal tables from {a.nominal}", flush=True)
        elif a.part == "mismatch":
            print("nominal tables: every code at vl and vh", flush=True)
            with ThreadPoolExecutor(max_workers=min(a.jobs, 2)) as pool:
                fig = {}
                for job in [pool.submit(run_ring, c, out, level) for level in (0, 1)]:
                    for name, values in job.result().items():
                        fig.setdefault(name, []).extend(values)
            f_lo, f_hi = tables(fig)
            _, overlaps, steps = figures(f_lo, f_hi)
            write_table(out / "line_table.csv", f_lo, f_hi, steps, overlaps)
        else:
            f_lo, f_hi = main_nominal(a, c, out, tag)
        if a.part != "nominal":
            main_mc(a, c, out, f_lo, f_hi)
    except (spice.SpiceError, ValueError) as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
