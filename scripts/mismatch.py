"""Device mismatch for the benches"""
import re

import numpy as np

import spice

PARAM = re.compile(r"[a-z_]\w*")


def subcircuits(text):
    """{name: (default parameters, device lines)} of a netlist's subcircuits."""
    cells, name = {}, None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            tok = low.split()
            name, body = tok[1], []
            defaults = dict(t.split("=", 1) for t in tok[2:] if "=" in t)
        elif low.startswith(".ends") and name:
            cells[name] = (defaults, body)
            name = None
        elif name and low.startswith("n"):
            body.append(low.split("$")[0].split())
    return cells


def devices(instances, text=None):
    """(instance path, nfin) of every transistor of the given instances.

    instances maps an instance name of the deck to (cell, parameter overrides)."""
    cells = subcircuits(spice.cells_text() if text is None else text)
    out = []
    for inst, (cell, over) in instances.items():
        if cell not in cells:
            raise spice.SpiceError(f"netlist has no subcircuit {cell}")
        defaults, body = cells[cell]
        params = {k: float(v) for k, v in defaults.items()}
        params.update(over)
        for tok in body:
            fin = [t for t in tok if t.startswith("nfin=")]
            if not fin:
                raise spice.SpiceError(f"{cell}: device {tok[0]} has no nfin")
            expr = fin[0][5:].strip("{}")
            try:
                nfin = float(eval(PARAM.sub(lambda m: repr(params[m.group(0)]), expr)))
            except (KeyError, SyntaxError, NameError) as exc:
                raise spice.SpiceError(f"{cell}: nfin of {tok[0]} is not a number ({expr})") from exc
            out.append((f"n.{inst}.{tok[0]}", nfin))
    if not out:
        raise spice.SpiceError("no transistors in the mismatched instances")
    return out


def draw(devs, seed, sigma="@vsigma[dc]", indent="", only=None):
    """Control lines that give every device its delvtrand for one seed.

    Seed 0 sets every device back to nominal. The deck states the sigma of one
    fin in the source Vsigma. With only (instance names), the draw is the same
    but only those instances' devices are altered, for a deck that holds a part
    of the circuit."""
    if only is not None:
        unknown = set(only) - {d.split(".")[1] for d, _ in devs}
        if unknown:
            raise ValueError(f"no devices of {', '.join(sorted(unknown))} in the draw")
    lines = [f"let sig = {sigma}"]
    if seed:
        lines += [f"setseed {seed}", f"let g = sgauss(vector({len(devs)}))"]
    else:
        lines.append(f"let g = vector({len(devs)})*0")
    for n, (d, nfin) in enumerate(devs):
        if only is None or d.split(".")[1] in only:
            lines.append(f"alter @{d}[delvtrand] = g[{n}]*sig/sqrt({nfin:g})")
    return [indent + line for line in lines]


def worst(samples, side):
    """Mismatch figure: the worse of the worst sample and mean -/+ 3 sample sigmas.

    side "low" takes the low end (mean - 3 sigma), "high" the high end."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 2:
        raise ValueError("a mismatch figure needs two or more samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("mismatch samples are not finite")
    if side == "low":
        return float(min(x.min(), x.mean() - 3 * x.std(ddof=1)))
    if side == "high":
        return float(max(x.max(), x.mean() + 3 * x.std(ddof=1)))
    raise ValueError(f"side must be low or high, not {side!r}")


def sigma(samples):
    x = np.asarray(samples, dtype=float)
    if x.size < 2 or not np.all(np.isfinite(x)):
        raise ValueError("a sample sigma needs two or more finite samples")
    return float(x.std(ddof=1))

