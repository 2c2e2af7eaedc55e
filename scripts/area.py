#!/usr/bin/env python3
"""Area estimate of the analog core."""
import argparse
import ast
import math
import operator
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
FIN_PITCH = 27e-9
GATE_PITCH = 54e-9
GATE_UNIT = 20e-9
MODELS = {f"{kind}mos_{flavour}" for kind in "np" for flavour in ("lvt", "rvt", "slvt")}
TOP = "mdll_core"
# block of each leaf subcircuit, in the order printed; the levels hold no device of their own
BLOCKS = {"mdll_injmux": "injmux", "mdll_csinv": "cells", "mdll_capbank": "banks",
          "mdll_latch": "latches", "mdll_div16": "div16", "mdll_pfd": "pfd", "mdll_cp": "cp",
          "mdll_v2i": "v2i", "mdll_vref": "vref", "mdll_cmp": "comparators",
          "mdll_lockdet": "lockdet", "mdll_outbuf": "outbuf", "mdll_cf": "loop_filter"}
LEVEL_BLOCK = "levels"
# nominal values of the global parameters
GLOBALS = {"rspread": 1.0, "cspread": 1.0, "cwire": 0.15e-15, "vdd": 0.7}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![A-Za-z_\d.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?([a-z]*)", re.I)
OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
       ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}
MOSCAP = ROOT / "benches" / "unit" / "moscap.sp"


class AreaError(ValueError):
    pass


def footprint(nfin, length):
    """Footprint of one device in m^2: (nfin + 2) fin pitches by (L / 20 nm + 1) gate pitches.

    Each device is counted as its own diffusion island: a fin pitch of spacing on
    either side of its fins, one contacted gate pitch per 20 nm of gate (rounded up)
    and one more for its source and drain contacts."""
    if not (nfin >= 1 and float(nfin).is_integer()):
        raise AreaError(f"nfin {nfin} is not a whole number of fins")
    if not (length > 0 and math.isfinite(length)):
        raise AreaError(f"gate length {length} is not positive")
    gates = math.ceil(length / GATE_UNIT - 1e-6)
    return (nfin + 2) * FIN_PITCH * (gates + 1) * GATE_PITCH


def number(text):
    """A SPICE number with its scale suffix (20n, 1.65p, 7.5k, 1e-15)."""
    m = NUMBER.fullmatch(text.strip())
    if not m or m.group(4):
        raise AreaError(f"not a number: {text!r}")
    value = float(m.group(1) + (m.group(2) or ""))
    return value * SUFFIX[m.group(3).lower()] if m.group(3) else value


def evaluate(text, params):
    """A value or a {expression} of numbers and parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return number(text)
    expr = NUMBER.sub(lambda m: repr(number(m.group(0))) if not m.group(4) else m.group(0), text[1:-1])
    try:
        tree = ast.parse(expr, mode="eval")
    except SyntaxError as exc:
        raise AreaError(f"cannot read {text}") from exc

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise AreaError(f"{text}: no parameter {node.id}")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPS:
            return OPS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPS:
            return OPS[type(node.op)](walk(node.operand))
        raise AreaError(f"cannot read {text}")
    return walk(tree)


def split_params(words):
    """Nodes and {name: text} of a line's words (name=value pairs last)."""
    nodes, params = [], {}
    for w in words:
        if "=" in w:
            k, v = w.split("=", 1)
            if not k or not v:
                raise AreaError(f"garbled parameter {w!r}")
            params[k.lower()] = v
        elif params:
            raise AreaError(f"node {w!r} after the parameters")
        else:
            nodes.append(w)
    return nodes, params


def library(texts):
    """{subcircuit: {"ports", "params", "lines"}} from netlist texts."""
    subs, cur = {}, None
    for source, text in texts:
        lines = []
        for number_, raw in enumerate(text.splitlines(), 1):
            line = raw.split(" $")[0].split("\t$")[0].rstrip()
            if line.startswith("+"):
                if not lines:
                    raise AreaError(f"{source}:{number_}: continuation with nothing to continue")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append((number_, line.strip()))
        for where, line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                if cur is not None:
                    raise AreaError(f"{source}:{where}: .subckt inside {cur}")
                if len(words) < 2:
                    raise AreaError(f"{source}:{where}: .subckt without a name")
                cur = words[1].lower()
                if cur in subs:
                    raise AreaError(f"{source}:{where}: {cur} defined twice")
                ports, params = split_params(words[2:])
                subs[cur] = {"ports": ports, "params": params, "lines": [], "source": source}
            elif key == ".ends":
                if cur is None:
                    raise AreaError(f"{source}:{where}: .ends outside a subcircuit")
                cur = None
            elif cur is None:
                raise AreaError(f"{source}:{where}: {words[0]} outside a subcircuit")
            else:
                subs[cur]["lines"].append((f"{source}:{where}", words))
        if cur is not None:
            raise AreaError(f"{source}: {cur} has no .ends")
    return subs


def count(subs, top=TOP, density=None, blocks=None, level=LEVEL_BLOCK):
    """Devices and area of top through its hierarchy, by block.

    blocks names the block of each leaf subcircuit; what the levels above hold
    themselves is counted under level. density is the MOS capacitor's capacitance
    per footprint (F/m^2) that every designed capacitor is counted at; wire loads
    (values in cwire) are not devices. Returns {block: {"devices", "fins", "area",
    "caps", "farads", "cap_area", "resistors", "ohms"}}."""
    blocks = BLOCKS if blocks is None else blocks
    if top not in subs:
        raise AreaError(f"no subcircuit {top}")
    out = {}

    def tally(block):
        return out.setdefault(block, {"devices": 0, "fins": 0, "area": 0.0, "caps": 0, "farads": 0.0,
                                      "cap_area": 0.0, "resistors": 0, "ohms": 0.0})

    def walk(name, values, block, stack):
        if name in stack:
            raise AreaError(f"{name} contains itself")
        sub = subs[name]
        for where, words in sub["lines"]:
            kind = words[0][0].lower()
            nodes, given = split_params(words[1:])
            if kind == "x":
                if len(nodes) < 2:
                    raise AreaError(f"{where}: instance without a subcircuit")
                called = nodes[-1].lower()
                if called not in subs:
                    raise AreaError(f"{where}: {called} is not in the netlist")
                if len(nodes) - 1 != len(subs[called]["ports"]):
                    raise AreaError(f"{where}: {len(nodes) - 1} nodes for {len(subs[called]['ports'])} ports of {called}")
                if "m" in given:
                    raise AreaError(f"{where}: m= on a subcircuit")
                inner = dict(GLOBALS)
                inner.update({k: evaluate(v, values) for k, v in subs[called]["params"].items()})
                inner.update({k: evaluate(v, values) for k, v in given.items()})
                below = blocks.get(called, block) if block == level else block
                walk(called, inner, below, stack + [name])
            elif kind == "n":
                if len(nodes) != 5 or nodes[4].lower() not in MODELS:
                    raise AreaError(f"{where}: not a transistor of the kit: {' '.join(words)}")
                if "nfin" not in given or "l" not in given:
                    raise AreaError(f"{where}: transistor without nfin or l")
                if "m" in given:
                    raise AreaError(f"{where}: m= on a transistor")
                nfin, length = evaluate(given["nfin"], values), evaluate(given["l"], values)
                t = tally(block)
                t["devices"] += 1
                t["fins"] += int(nfin)
                t["area"] += footprint(nfin, length)
            elif kind == "c":
                if len(nodes) != 3:
                    raise AreaError(f"{where}: capacitor line is garbled")
                if "cwire" in nodes[2].lower():
                    continue
                farads = evaluate(nodes[2], values)
                if not farads > 0:
                    raise AreaError(f"{where}: capacitor of {farads} F")
                if density is None:
                    raise AreaError(f"{where}: a designed capacitor, and no MOS capacitor density given")
                t = tally(block)
                t["caps"] += 1
                t["farads"] += farads
                t["cap_area"] += farads / density
            elif kind == "r":
                if len(nodes) != 3:
                    raise AreaError(f"{where}: resistor line is garbled")
                t = tally(block)
                t["resistors"] += 1
                t["ohms"] += evaluate(nodes[2], values)
            else:
                raise AreaError(f"{where}: unknown device line: {' '.join(words)}")

    values = dict(GLOBALS)
    values.update({k: evaluate(v, values) for k, v in subs[top]["params"].items()})
    walk(top, values, level, [])
    return out


def read_library(paths):
    """The subcircuits of netlist files, each of which must exist."""
    paths = [Path(p) for p in paths]
    if not paths:
        raise AreaError("no netlist given")
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise AreaError(f"netlist missing: {', '.join(missing)}")
    return library([(p.name, p.read_text()) for p in paths])


def project_library():
    """The leaf blocks and the levels in spice/."""
    return read_library(sorted((ROOT / "spice").glob("*.sp")))


def measure_density(run_dir, say=print):
    """The MOS capacitor unit's capacitance per footprint, F/m^2, at tt over the window."""
    spice.prepare(run_dir, spice.corner("tt"))
    fig = spice.figures(spice.run(MOSCAP.read_text(), run_dir, "moscap"))
    need = ("moscap_unit_nfin", "moscap_unit_l_nm", "moscap_c_vl_ff", "moscap_c_vm_ff", "moscap_c_vh_ff")
    missing = [k for k in need if len(fig.get(k, [])) != 1]
    if missing:
        raise AreaError(f"moscap deck printed no {', '.join(missing)}")
    unit = footprint(fig["moscap_unit_nfin"][0], fig["moscap_unit_l_nm"][0] * 1e-9)
    caps = {k: fig[f"moscap_c_{k}_ff"][0] * 1e-15 for k in ("vl", "vm", "vh")}
    if not all(c > 0 and math.isfinite(c) for c in caps.values()):
        raise AreaError(f"moscap deck read capacitances {caps}")
    for k, c in caps.items():
        say(f"  moscap unit at {k}: {c * 1e15:.4f} fF, {c / unit * 1e3:.3f} fF/um^2")
    # size for the least capacitance over the window
    return min(caps.values()) / unit, caps, unit


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="build/power_area")
    a = ap.parse_args()
    start = time.time()
    say = lambda text: print(text, flush=True)  # noqa: E731
    try:
        subs = project_library()
        say(f"area: {len(subs)} subcircuits read from spice/")
        say("area: MOS capacitor density from benches/unit/moscap.sp at tt")
        density, caps, unit = measure_density(Path(a.out) / "moscap", say)
        blocks = count(subs, TOP, density)
        own = blocks.pop(LEVEL_BLOCK, {})
        if own.get("devices") or own.get("resistors") or own.get("caps"):
            raise AreaError("mdll_ring or mdll_core holds a device of its own, outside every block")
    except (AreaError, spice.SpiceError) as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1

    # print the table and the figures
    order = list(dict.fromkeys(BLOCKS.values()))
    say(f"{'block':<12s} {'devices':>7s} {'fins':>6s} {'MOS um^2':>9s} {'caps fF':>8s} {'cap um^2':>9s} "
        f"{'resistors':>9s} {'kohm':>8s}")
    for b in order:
        t = blocks.get(b)
        if t is None:
            print(f"FAILED: no device counted in block {b}", file=sys.stderr)
            return 1
        say(f"{b:<12s} {t['devices']:7d} {t['fins']:6d} {t['area'] * 1e12:9.3f} {t['farads'] * 1e15:8.1f} "
            f"{t['cap_area'] * 1e12:9.3f} {t['resistors']:9d} {t['ohms'] / 1e3:8.2f}")
    print(f"area_density_ff_per_um2 = {density * 1e3:.4f}")
    print(f"area_moscap_unit_um2 = {unit * 1e12:.6f}")
    for b in order:
        t = blocks[b]
        print(f"area_{b}_um2 = {(t['area'] + t['cap_area']) * 1e12:.3f}")
    devices = sum(t["devices"] for t in blocks.values())
    print(f"area_devices = {devices}")
    print(f"area_resistors = {sum(t['resistors'] for t in blocks.values())}")
    print(f"area_transistors_um2 = {sum(t['area'] for t in blocks.values()) * 1e12:.3f}")
    print(f"area_capacitors_um2 = {sum(t['cap_area'] for t in blocks.values()) * 1e12:.3f}")
    print(f"area_total_um2 = {sum(t['area'] + t['cap_area'] for t in blocks.values()) * 1e12:.3f}")
    print(f"area_seconds = {time.time() - start:.2f}")
    say("area: an estimate from device footprints before layout, resistors not counted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
