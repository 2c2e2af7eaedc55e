#!/usr/bin/env python3
"""Power bench: the locked core at 4 GHz, power by block."""
import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402
import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
LAUNCH = 4                # reference rise that launches the ring
SETTLE = 8                # cycles after the launch before the measured ones
CYCLES = 8                # measured reference cycles
# block of each leaf subcircuit, in the order printed
BLOCKS = {"mdll_injmux": "injmux", "mdll_csinv": "cells", "mdll_capbank": "banks",
          "mdll_latch": "latches", "mdll_div16": "div16", "mdll_pfd": "pfd", "mdll_cp": "cp",
          "mdll_v2i": "v2i", "mdll_vref": "vref", "mdll_cmp": "comparators",
          "mdll_lockdet": "lockdet", "mdll_outbuf": "outbuf", "mdll_cf": "loop_filter"}
TOP = "mdll_core"
CORE_LINE = ("Xcore ref a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 pd_en pre0 pre1 hold "
             "ck_out vc vc_lo vc_hi early lock_err tc vdd 0")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.I)


def say(text):
    print(text, flush=True)


def logical_lines(text):
    """Netlist lines with continuations joined and comment lines dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.rstrip())
    return lines


def split_supplies(levels, cells):
    """The levels with every leaf instance's vdd pin on its own net.

    levels is the text of the subcircuits above the leaf blocks, cells the leaf
    blocks as {name: (ports, body)}. Each level gets the nets of the instances
    below it as extra ports, after its own. Returns the new text, the top's extra
    ports and {net: (instance path, leaf subcircuit)}."""
    defs, order, cur = {}, [], None
    for line in logical_lines(levels):
        m = SUBCKT.match(line)
        if m:
            cur = m.group(1).lower()
            defs[cur] = {"ports": m.group(2).split(), "body": []}
            order.append(cur)
        elif line.strip().lower().startswith(".ends"):
            cur = None
        elif cur:
            defs[cur]["body"].append(line.split(" $")[0].rstrip())
        else:
            raise ValueError(f"line outside a subcircuit: {line.strip()}")
    done = {}

    def expand(name, path):
        if name in done:
            return done[name]
        if "vdd" not in defs[name]["ports"]:
            raise ValueError(f"{name} has no vdd port")
        extra, nets, body = [], {}, []
        for line in defs[name]["body"]:
            words = line.split()
            if not words[0].lower().startswith("x"):
                if "vdd" in (w.lower() for w in words[1:]):
                    raise ValueError(f"{name}: {words[0]} sits on vdd outside every leaf block")
                body.append(line)
                continue
            nodes = [w for w in words[1:] if "=" not in w]
            called = nodes[-1].lower()
            nodes = nodes[:-1]
            params = [w for w in words[1:] if "=" in w]
            inst = words[0].lower()
            if called in cells:
                ports = [p.lower() for p in cells[called][0]]
                if len(nodes) != len(ports):
                    raise ValueError(f"{name}: {words[0]} has {len(nodes)} nodes for {len(ports)} ports of {called}")
                if called not in BLOCKS:
                    raise ValueError(f"{name}: {words[0]} is a {called}, which belongs to no block")
                pin = ports.index("vdd")
                if nodes[pin].lower() != "vdd":
                    raise ValueError(f"{name}: {words[0]} has {nodes[pin]} on its vdd pin")
                net = f"vdd_{inst}"
                nodes[pin] = net
                extra.append(net)
                nets[net] = (path + inst, called)
            elif called in defs:
                below, below_nets, _ = expand(called, path + inst + ".")
                nodes += below
                extra += below
                nets.update(below_nets)
            else:
                raise ValueError(f"{name}: {words[0]} calls {called}, which is not in the netlist")
            body.append(" ".join([words[0]] + nodes + [called] + params))
        if len(set(extra)) != len(extra):
            raise ValueError(f"{name}: two instances share a supply net name")
        done[name] = (extra, nets, body)
        return done[name]

    if TOP not in defs:
        raise ValueError(f"no {TOP} in the levels")
    expand(TOP, "xcore.")
    text = []
    for name in order:
        if name not in done:
            raise ValueError(f"{name} is not used below {TOP}")
        extra, _, body = done[name]
        text.append(f".subckt {name} " + " ".join(defs[name]["ports"] + extra))
        text += body
        text.append(f".ends {name}")
    return "\n".join(text) + "\n", done[TOP][0], done[TOP][1]


def core_text(nets, vdd_name="vdd"):
    """The core's instance line and one source a supply net."""
    lines = [f"V{vdd_name} {vdd_name} 0 {{vdd}}"]
    lines += [f"V{n} {n} 0 {{vdd}}" for n in nets]
    lines.append(CORE_LINE + " " + " ".join(nets) + f" {TOP}")
    return "\n".join(lines) + "\n"


def mean_power(t, current, vdd, t0, t1):
    """Mean power that a supply source delivers from t0 to t1, in W.

    ngspice reads a source's current into its positive terminal, so a supply that
    delivers power has a negative current."""
    t, i = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    if t.ndim != 1 or t.size < 2 or i.shape != t.shape:
        raise measure.MeasureError(f"need equal time and current series, got {t.shape} and {i.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))) or np.any(np.diff(t) < 0):
        raise measure.MeasureError("time or current is not finite, or time goes back")
    if not (np.isfinite(vdd) and vdd > 0):
        raise measure.MeasureError(f"supply {vdd} V is not a positive voltage")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise measure.MeasureError(f"window {t0:.4g} to {t1:.4g} s lies outside {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.concatenate([[np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]])
    return float(-vdd * np.trapezoid(values, times) / (t1 - t0))


def block_power(power, nets):
    """Sum of each block's instances, {block: W}, in the order of BLOCKS."""
    out = {}
    for net, (_, cell) in nets.items():
        if net not in power:
            raise measure.MeasureError(f"no power for {net}")
        out[BLOCKS[cell]] = out.get(BLOCKS[cell], 0.0) + power[net]
    missing = [b for b in BLOCKS.values() if b not in out]
    if missing:
        raise measure.MeasureError(f"no instance of {', '.join(missing)}")
    return {b: out[b] for b in BLOCKS.values()}


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default="build/power_tt")
    a = ap.parse_args()
    c = spice.env_corner() or spice.corner(a.corner)
    out = Path(os.environ.get("SIGNOFF_DIR") or a.out)
    out.mkdir(parents=True, exist_ok=True)
    vdd = c["vdd"]
    start = time.time()
    say(f"power bench at corner {c['name']}, {c['temp']:g} C, vdd {vdd} V, reference 250 MHz")

    try:
        # find the loop bench's preset for 4 GHz
        say("preset: the loop bench's code search and whole-core preset run")
        code, v_lock, _, k_t, taps = loop.find_preset(c, out, say)
        if not taps["vl"] < v_lock < taps["vh"]:
            raise spice.SpiceError(f"lock point {v_lock:.4f} V outside {taps['vl']:.4f}..{taps['vh']:.4f} V")
        preset_minutes = (time.time() - start) / 60
        say(f"preset: code {code}, lock point {v_lock:.4f} V ({preset_minutes:.1f} min)")

        # split the supplies from the committed levels
        levels, ports, nets = split_supplies(spice.levels_text(), modelfit.subckts(spice.cells_text()))
        say(f"supplies: {len(nets)} leaf instances, each on its own 0.7 V source")

        # write and run the locked deck
        times = loop.T0 + np.arange(LAUNCH + SETTLE + CYCLES + 2) * loop.T_REF
        t_rel = times[LAUNCH] - 0.375 * loop.T_REF
        run_dir = spice.prepare(out / "locked", c, {"code": code, "vc_lock": f"{v_lock:.6f}",
                                                      "t_rel": f"{t_rel:.6e}",
                                                      "t_pd": f"{t_rel + loop.T_REF:.6e}"})
        (run_dir / "power_levels.spice").write_text(levels)
        (run_dir / "power_core.spice").write_text(core_text(ports))
        (run_dir / "loop_ref.spice").write_text(loop.ref_source(times, vdd))
        end = LAUNCH + SETTLE + CYCLES
        tstop = times[end] + 0.25 * loop.T_REF
        save = "v(ref) v(xcore.fb) v(vc) i(vvdd) " + " ".join(f"i(v{n})" for n in ports)
        say(f"locked run: launch at rise {LAUNCH}, {SETTLE} cycles to settle, {CYCLES} measured, "
            f"{tstop * 1e9:.2f} ns")
        t1 = time.time()
        log = spice.run((HERE / "power.sp").read_text() + loop.control(tstop, save, ""), run_dir, "power",
                        niceness=0)
        run_minutes = (time.time() - t1) / 60
        if "Simulation interrupted" in log or "tran simulation(s) aborted" in log:
            raise spice.SpiceError(f"ngspice stopped before the end (see {run_dir / 'power.log'})")
        w = spice.read_raw(run_dir / "loop.raw")
        if w["time"][-1] < tstop * 0.999:
            raise spice.SpiceError(f"run ended at {w['time'][-1] * 1e9:.3f} ns of {tstop * 1e9:.3f} ns")
        say(f"locked run: {run_minutes:.1f} minutes")

        # check lock over the measured cycles
        t = w["time"]
        ref = measure.crossings(t, w["v(ref)"], vdd / 2)
        fb = measure.crossings(t, w["v(xcore.fb)"], vdd / 2)
        planned = times[LAUNCH + SETTLE:end + 1]
        edges = np.array([ref[np.argmin(np.abs(ref - p))] for p in planned])
        if np.any(np.abs(edges - planned) > 0.2 * loop.T_OUT):
            raise spice.SpiceError("reference edges at the core do not follow the source")
        err = measure.edge_errors(edges, fb, loop.T_OUT)
        if np.any(np.isnan(err)) or np.max(np.abs(err)) > loop.T_OUT / 4:
            raise measure.MeasureError(f"not locked over the measured cycles: errors {np.round(err * 1e12, 2)} ps")
        say("locked: timing error " + " ".join(f"{e * 1e12:.2f}" for e in err) + " ps")

        # average each supply over the measured cycles
        t0, t1 = edges[0], edges[-1]
        power = {n: mean_power(t, w[f"i(v{n})"], vdd, t0, t1) for n in ports}
        rest = mean_power(t, w["i(vvdd)"], vdd, t0, t1)
        blocks = block_power(power, nets)
        mid = edges[CYCLES // 2]
        halves = [sum(mean_power(t, w[f"i(v{n})"], vdd, lo, hi) for n in ports) for lo, hi in ((t0, mid), (mid, t1))]
        vc = np.interp(edges, t, w["v(vc)"])
    except (spice.SpiceError, measure.MeasureError, ValueError) as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1

    # print the figures
    for net, (path, cell) in nets.items():
        say(f"  {path:<12s} {cell:<13s} {power[net] * 1e6:9.3f} uW")
    total = sum(blocks.values())
    print(f"code = {code}")
    print(f"vc_lock_v = {v_lock:.5f}")
    print(f"vc_measured_v = {np.mean(vc):.5f}")
    print(f"k_t_ps_per_mv = {k_t * 1e9:.4f}")
    print(f"err_mean_ps = {np.mean(err) * 1e12:.3f}")
    print(f"err_max_ps = {np.max(np.abs(err)) * 1e12:.3f}")
    for block, p in blocks.items():
        print(f"power_{block}_uw = {p * 1e6:.3f}")
    print(f"power_rest_uw = {rest * 1e6:.4f}")
    print(f"power_total_mw = {total * 1e3:.4f}")
    print(f"power_halves_drift_pct = {(halves[1] - halves[0]) / total * 100:.3f}")
    print(f"power_run_minutes = {run_minutes:.2f}")
    print(f"power_minutes = {(time.time() - start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
