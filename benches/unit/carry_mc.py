#!/usr/bin/env python3
"""Carry steps under mismatch"""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent.parent / "scripts"))
import line  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402

BANKS = ("xba", "xbb")
GROUPS = {
    "switches": lambda inst, dev: inst in BANKS and dev.startswith("ns"),
    "caps": lambda inst, dev: inst in BANKS and dev.startswith("nc"),
    "banks": lambda inst, dev: inst in BANKS,
    "cells": lambda inst, dev: inst in ("x1", "x2", "xm"),
    "ring": lambda inst, dev: inst in ("x1", "x2", "xm", *BANKS),
}
# the converter and ladder keep nominal devices, so every seed starts from the
# nominal running state after a short wait
FIRST_WAIT = 20e-9
SEED_WAIT = 1.5e-9


def deck_text(sw, cap_a, cap_b):
    text = (HERE.parent / "line_mc.sp").read_text()
    text = text.replace("mdll_capbank\n", f"mdll_capbank sw={sw} cap={cap_a}\n")
    text = text.replace("mdll_capbank cap=3\n", f"mdll_capbank sw={sw} cap={cap_b}\n")
    if text.count(f"sw={sw}") != 2:
        raise spice.SpiceError("line_mc.sp no longer holds the two bank instances")
    return text


def switch_flavour(cells, flavour):
    """The netlist text with the banks' switches in another vt flavour."""
    head, rest = cells.split(".subckt mdll_capbank", 1)
    body, tail = rest.split(".ends mdll_capbank", 1)
    lines = []
    for l in body.split("\n"):
        if l.startswith("Ns"):
            l = l.replace("nmos_rvt", f"nmos_{flavour}").replace("pmos_rvt", f"pmos_{flavour}")
        lines.append(l)
    out = head + ".subckt mdll_capbank" + "\n".join(lines) + ".ends mdll_capbank" + tail
    if out.count(f"mos_{flavour} ") < 10 + cells.count(f"mos_{flavour} "):
        raise spice.SpiceError("the banks' switches were not found in the netlist")
    return out


def control(devs, seeds, plan, group):
    """Every seed's draw on the group's devices, a transient and each slot's frequency."""
    keep = GROUPS[group]
    tstop = plan[-1][3] + 20e-12
    lines = [".control", "option method=trap rshunt=1e10", "set noaskquit",
             "save v(fb) " + " ".join(f"v({node})" for node in line.START_NODES),
             "let thr = @vdd[dc]/2"]
    for seed in seeds:
        for cmd in mismatch.draw(devs, seed):
            if cmd.startswith("alter"):
                _, inst, dev = cmd.split()[1].split("[")[0].split(".")
                if seed and not keep(inst, dev):
                    continue
            lines.append(cmd)
        lines.append(f"tran {line.TSTEP} {tstop * 1e9:.4f}n uic")
        lines += line.slot_measures(plan, f"{seed}_")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def run(c, out, name, sw, cap_a, cap_b, level, codes, f_tap, devs, seeds, group, wait, start, flavour):
    """{seed: {code: f}} and {seed: running state} of one run over the seeds."""
    plan = line.slots(codes, f_tap, wait)
    run_dir = spice.prepare(out / name, c, {"level": level})
    if flavour != "rvt":
        cells = run_dir / "cells.spice"
        cells.write_text(switch_flavour(cells.read_text(), flavour))
    (run_dir / "line_mc_codes.spice").write_text(line.code_sources(plan, start))
    (run_dir / "line_mc_control.spice").write_text(control(devs, seeds, plan, group))
    started = time.time()
    fig = spice.figures(spice.run(deck_text(sw, cap_a, cap_b), run_dir, "line_mc", niceness=0))
    freq, state = {}, {}
    for seed in seeds:
        sub = {}
        for k in [plan[0][0], "again"] + [k for k, *_ in plan[2:]]:
            sub[f"f_{k}"] = fig.get(f"f_{seed}_{k}")
            sub[f"overrun_{k}"] = fig.get(f"overrun_{seed}_{k}")
        for n in range(len(line.START_NODES)):
            sub[f"state_{n}"] = fig.get(f"state_{seed}_{n}")
        freq[seed], drift = line.slot_figures(sub, plan)
        state[seed] = line.start_state(sub, "state")
        if abs(drift) > 0.02:
            print(f"  {name}: seed {seed} first code drifted {drift:+.4f} %", flush=True)
    print(f"  {name}: {len(seeds)} seeds in {(time.time() - started) / 60:.1f} min", flush=True)
    return freq, state


def summary(freq, seeds):
    """Carry steps (% of period) of the seeds at one tap, seed 0 the nominal devices:
    {first code of the pair: (nominal, mean, sigma, least, largest)}."""
    out = {}
    for a, b in line.CARRIES:
        s = np.array([line.step_pct(freq[seed][a], freq[seed][b]) for seed in seeds])
        nominal = line.step_pct(freq[0][a], freq[0][b])
        out[a] = (nominal, s.mean(), mismatch.sigma(s), s.min(), s.max())
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="ff")
    ap.add_argument("--temp", type=float, default=-40)
    ap.add_argument("--nominal", required=True, help="line_table.csv of the nominal line bench at this corner")
    ap.add_argument("--group", choices=GROUPS, default="ring")
    ap.add_argument("--taps", default="0,1", help="levels to run: 0 vl, 1 vh")
    ap.add_argument("--codes", default="30,31,32")
    ap.add_argument("--seeds", type=int, default=20)
    ap.add_argument("--sw", type=float, default=1)
    ap.add_argument("--flavour", choices=("rvt", "lvt", "slvt"), default="rvt", help="vt flavour of the switches")
    ap.add_argument("--cap-a", type=float, default=2)
    ap.add_argument("--cap-b", type=float, default=3)
    ap.add_argument("--tstep", default=line.TSTEP, help="time step (the line bench's retry is 1.9p)")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    c = spice.corner(a.corner, a.temp)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    f_lo, f_hi = line.read_table(a.nominal)
    codes = [int(k) for k in a.codes.split(",")]
    levels = [int(t) for t in a.taps.split(",")]
    seeds = list(range(1, a.seeds + 1))
    over = {"xba": ("mdll_capbank", {"sw": a.sw, "cap": a.cap_a}),
            "xbb": ("mdll_capbank", {"sw": a.sw, "cap": a.cap_b})}
    devs = mismatch.devices({**line.MISMATCH, **over})
    line.TSTEP = a.tstep

    # slots with room for a slower bank
    line.SPARE = 1.5
    print(f"carry steps at {a.corner}, {a.temp:g} C: sw={a.sw:g} {a.flavour}, cap {a.cap_a:g} and {a.cap_b:g}, "
          f"mismatch on {a.group}, codes {a.codes}, {len(seeds)} seeds", flush=True)

    # find the nominal start state without the ring, then the running state with it
    run_dir = spice.prepare(out / "start", c)
    (run_dir / "line_start_control.spice").write_text(line.start_control(devs, [0]))
    starts = line.start_states(spice.figures(spice.run((HERE.parent / "line_start.sp").read_text(),
                                                          run_dir, "line_start", niceness=0)), [0])
    freqs = {}
    for level in levels:
        f_tap = (f_lo, f_hi)[level]
        edge = "lh"[level]
        nominal, state = run(c, out, f"nominal_v{edge}", a.sw, a.cap_a, a.cap_b, level, codes, f_tap,
                             devs, [0], a.group, FIRST_WAIT, starts[(0, level)], a.flavour)
        if not seeds:
            freqs[level] = nominal
            continue
        freq, _ = run(c, out, f"seeds_v{edge}", a.sw, a.cap_a, a.cap_b, level, codes, f_tap, devs,
                      [0] + seeds, a.group, SEED_WAIT, state[0], a.flavour)
        freqs[level] = freq
        with open(out / f"samples_v{edge}.csv", "w") as fh:
            fh.write("seed," + ",".join(f"f{k}_ghz" for k in codes) + "\n")
            for seed in [0] + seeds:
                fh.write(f"{seed}," + ",".join(f"{freq[seed][k]:.6f}" for k in codes) + "\n")

    # report each tap's frequencies and carry steps
    for level in levels:
        edge = "lh"[level]
        for k in codes:
            print(f"f_v{edge}_{k}_nominal_ghz = {freqs[level][0][k]:.6g}")
        if seeds and set(codes) >= {30, 31, 32}:
            for a_, (nom, mean, sig, least, largest) in summary(freqs[level], seeds).items():
                tag = f"carry{a_}_v{edge}"
                print(f"{tag}_nominal_pct = {nom:.4f}")
                print(f"{tag}_mean_pct = {mean:.4f}")
                print(f"{tag}_sigma_pct = {sig:.4f}")
                print(f"{tag}_least_pct = {least:.4f}")
                print(f"{tag}_largest_pct = {largest:.4f}")

    # overlap and largest step by the rule where both taps ran
    if seeds and levels == [0, 1] and set(codes) >= {30, 31, 32}:
        lo, hi = freqs[0], freqs[1]
        carry, largest = [], 0.0
        for k, _ in line.CARRIES:
            o = [line.overlap_steps(lo[s][k], hi[s][k], lo[s][k + 1], hi[s][k + 1]) for s in seeds]
            carry.append(min(line.overlap_steps(lo[0][k], hi[0][k], lo[0][k + 1], hi[0][k + 1]),
                             mismatch.worst(o, "low")))
            print(f"overlap_carry{k}_sample_min = {min(o):.4g}")
            print(f"overlap_carry{k} = {carry[-1]:.4g}")
            for f in (lo, hi):
                s = [line.step_pct(f[seed][k], f[seed][k + 1]) for seed in seeds]
                largest = max(largest, abs(line.step_pct(f[0][k], f[0][k + 1])),
                              mismatch.worst(s, "high"), -mismatch.worst(s, "low"))
        print(f"overlap_carry = {min(carry):.4g}")
        print(f"step_carry_mismatch_pct = {largest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
