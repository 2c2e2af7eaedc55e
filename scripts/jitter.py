#!/usr/bin/env python3
"""Random jitter estimate of the MDLL from ISF, device noise and the loop."""
import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import signal

BAND = (1e6, 125e6)          # integration band of the jitter row (Hz)
EDGES = 2 ** 21              # output edges of the edge-by-edge run
SEGMENT = 2 ** 16            # Welch segment, edges
SEED = 1
GRID = 1024                  # phase points a cycle for the ISF integrals
SOURCES = ("ring_white", "ring_flicker", "converter", "pump")
LOOP_KEYS = ("f_out_hz", "n_div", "k_t_s_per_v", "icp_a", "c_f_f", "t_on_s")


class JitterError(ValueError):
    pass


# ---- inputs

def read_table(path, columns, text_columns=()):
    """Rows of a CSV file with exactly these columns, numbers as floats."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: missing")
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or list(reader.fieldnames) != list(columns):
            raise JitterError(f"{path}: columns {reader.fieldnames}, expected {list(columns)}")
        rows = []
        for n, row in enumerate(reader, start=2):
            out = {}
            for key in columns:
                value = row.get(key)
                if value is None or value == "":
                    raise JitterError(f"{path} line {n}: no {key}")
                if key in text_columns:
                    out[key] = value
                    continue
                try:
                    out[key] = float(value)
                except ValueError as exc:
                    raise JitterError(f"{path} line {n}: {key} = {value!r} is not a number") from exc
                if not math.isfinite(out[key]):
                    raise JitterError(f"{path} line {n}: {key} is not finite")
            rows.append(out)
    if not rows:
        raise JitterError(f"{path}: no rows")
    return rows


def read_loop(path):
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise JitterError(f"{path}: not JSON ({exc})") from exc
    out = {}
    for key in LOOP_KEYS:
        value = data.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise JitterError(f"{path}: {key} missing or not a positive number ({value!r})")
        out[key] = float(value)
    out["label"] = str(data.get("label", ""))
    return out


def spectrum(rows, key):
    f = np.array([r["f_hz"] for r in rows])
    s = np.array([r[key] for r in rows])
    if f.size < 2 or np.any(np.diff(f) <= 0) or np.any(f <= 0) or np.any(s < 0):
        raise JitterError(f"spectrum {key}: frequencies must rise and densities be non-negative")
    return f, s


def by_node(rows, key):
    """{node: (phases, values)} sorted by phase, every phase in [0, 1)."""
    out = {}
    for r in rows:
        if not 0 <= r["phase"] < 1:
            raise JitterError(f"phase {r['phase']} outside [0, 1)")
        out.setdefault(r["node"], []).append((r["phase"], r[key]))
    return {n: tuple(np.array(v) for v in zip(*sorted(p))) for n, p in out.items()}


# ---- sensitivities and sources

def periodic(phases, values, grid):
    """Linear interpolation of one cycle's samples onto grid, wrapping at 1."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.size < 2:
        raise JitterError("a node needs two or more phases")
    return np.interp(grid, phases, values, period=1.0)


def ring_white(isf, white, grid=GRID):
    """S_y of the ring's white device noise: sum over nodes of the cycle mean of h^2 S (1/Hz)."""
    phase = np.arange(grid) / grid
    total = 0.0
    for node, (p, h) in isf.items():
        if node not in white:
            raise JitterError(f"no white noise for node {node}")
        s = periodic(*white[node], phase)
        total += np.mean(periodic(p, h, phase) ** 2 * s)
    return total


def ring_flicker(isf, flicker, grid=GRID):
    """Coefficient A of S_y = A/f: each device's sources add in amplitude over the cycle and its nodes.

    A device that is not listed at one of its node's bias points has no flicker there."""
    phase = np.arange(grid) / grid
    points, amp = {}, {}
    for r in flicker:
        points.setdefault(r["node"], set()).add(r["phase"])
        amp.setdefault(r["device"], {}).setdefault(r["node"], {})[r["phase"]] = math.sqrt(r["k_a2"])
    total = 0.0
    for device, nodes in amp.items():
        c = 0.0
        for node, values in nodes.items():
            if node not in isf:
                raise JitterError(f"flicker of {device} at node {node}, which has no ISF")
            p = np.array(sorted(points[node]))
            a = np.array([values.get(x, 0.0) for x in p])
            c += np.mean(periodic(*isf[node], phase) * periodic(p, a, phase))
        total += c ** 2
    return total


def loop_gain(loop):
    """g = N K_T icp / C_f and the bandwidth -ln(1 - g) / (2 pi T_ref)."""
    g = loop["n_div"] * loop["k_t_s_per_v"] * loop["icp_a"] / loop["c_f_f"]
    if not 0 < g < 1:
        raise JitterError(f"loop gain {g:.4f} outside (0, 1)")
    t_ref = loop["n_div"] / loop["f_out_hz"]
    return g, -math.log(1 - g) / (2 * math.pi * t_ref)


def loglog(f, s, where):
    """A measured density at the frequencies where, log-log between points, flat past each end."""
    s = np.maximum(s, 1e-300)
    return np.exp(np.interp(np.log(where), np.log(f), np.log(s)))


# ---- the MDLL edge by edge

def noise_sequence(density, count, rate, rng):
    """Gaussian sequence whose one-sided PSD at sample rate `rate` is density(f)."""
    f = np.fft.rfftfreq(count, 1 / rate)
    amp = np.zeros(f.size)
    amp[1:] = np.sqrt(density(f[1:]) * rate * count / 2)
    z = amp * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size)) / math.sqrt(2)
    # keep the Nyquist bin of an even count real, with the same power
    z[-1] = z[-1].real * math.sqrt(2) if count % 2 == 0 else z[-1]
    return np.fft.irfft(z, count)


def mdll_edges(f_out, n_div, g, y=None, q=None, k_t_over_c=0.0):
    """Timing error of each output edge (s) against the noiseless reference grid.

    y: the ring's fractional period error, one value an output cycle; q: the pump's noise
    charge, one value a reference cycle. Edge N n is the reference edge; edge N n + j is
    j periods of the ring later, each period T (1 + y) + dT_n, and the loop sets
    dT_{n+1} = dT_n - (g/N) e_n - (K_T/C_f) q_n from the would-be edge's error
    e_n = N dT_n + sum of the cycle's y T."""
    t = 1 / f_out
    cycles = (y.size if y is not None else q.size * n_div) // n_div
    drift = np.zeros((cycles, n_div)) if y is None else t * np.asarray(y)[:cycles * n_div].reshape(cycles, n_div)
    walk = drift.sum(axis=1)
    push = -(g / n_div) * walk
    if q is not None:
        push = push - k_t_over_c * np.asarray(q)[:cycles]
    offset = signal.lfilter([0.0, 1.0], [1.0, -(1.0 - g)], push)
    x = np.zeros((cycles, n_div))
    x[:, 1:] = np.cumsum(drift, axis=1)[:, :-1] + np.outer(offset, np.arange(1, n_div))
    return x.ravel()


def phase_noise(x, f_out, segment=SEGMENT):
    """Offsets and L(f) (1/Hz, single sideband) of an edge timing sequence."""
    f, sx = signal.welch(x, fs=f_out, window="hann", nperseg=min(segment, x.size), detrend="constant")
    return f[1:], (2 * math.pi * f_out) ** 2 * sx[1:] / 2


def rms_jitter(f, l, f_out, band=BAND):
    """rms jitter (s) of L(f) integrated over the band: sigma = sqrt(2 int L df) / (2 pi f_out)."""
    f, l = np.asarray(f, float), np.asarray(l, float)
    if f.size < 2 or np.any(np.diff(f) <= 0) or f[0] > band[0] or f[-1] < band[1] or np.any(l < 0):
        raise JitterError("phase noise must rise in frequency and cover the band")
    grid = np.unique(np.concatenate([[band[0]], f[(f > band[0]) & (f < band[1])], [band[1]]]))
    return math.sqrt(2 * np.trapezoid(np.interp(grid, f, l), grid)) / (2 * math.pi * f_out)


def level_at(f, l, offset, width=0.1):
    """L near an offset: mean over +-width of it, in dBc/Hz."""
    keep = (f >= offset * (1 - width)) & (f <= offset * (1 + width))
    if not np.any(keep):
        raise JitterError(f"no phase noise near {offset:g} Hz")
    return 10 * math.log10(np.mean(l[keep]))


# ---- the estimate

def estimate(run, edges=EDGES, seed=SEED):
    """Each source's and the total phase noise at the output, with the parts of rj."""
    run = Path(run)
    loop = read_loop(run / "loop.json")
    isf = by_node(read_table(run / "isf.csv", ("node", "phase", "h_s_per_c"), ("node",)), "h_s_per_c")
    white = by_node(read_table(run / "ring_white.csv", ("node", "phase", "s_a2_hz"), ("node",)), "s_a2_hz")
    flicker = read_table(run / "ring_flicker.csv", ("node", "phase", "device", "k_a2"), ("node", "device"))
    conv = spectrum(read_table(run / "converter.csv", ("f_hz", "s_v2_hz")), "s_v2_hz")
    pump_rows = read_table(run / "pump.csv", ("f_hz", "s_white_a2_hz", "s_flicker_a2_hz"))
    pump_white = spectrum(pump_rows, "s_white_a2_hz")
    pump_flicker = spectrum(pump_rows, "s_flicker_a2_hz")

    f_out, n_div = loop["f_out_hz"], int(round(loop["n_div"]))
    t_out, f_ref = 1 / f_out, loop["f_out_hz"] / loop["n_div"]
    g, bw = loop_gain(loop)
    duty = loop["t_on_s"] * f_ref
    white_level = ring_white(isf, white)
    flicker_coeff = ring_flicker(isf, flicker)
    k_rel = loop["k_t_s_per_v"] / t_out

    # each source as a density of y (1/Hz at f_out) or of q (C^2/Hz at f_ref)
    ring_y = {"ring_white": lambda f: np.full_like(f, white_level),
              "ring_flicker": lambda f: flicker_coeff / f,
              "converter": lambda f: k_rel ** 2 * loglog(*conv, f)}
    pump_q = lambda f: (duty * loglog(*pump_white, f) + duty ** 2 * loglog(*pump_flicker, f)) / f_ref ** 2

    rng = np.random.default_rng(seed)
    cycles = edges // n_div
    x = {}
    for name in SOURCES:
        if name == "pump":
            q = noise_sequence(pump_q, cycles, f_ref, rng)
            x[name] = mdll_edges(f_out, n_div, g, q=q, k_t_over_c=loop["k_t_s_per_v"] / loop["c_f_f"])
        else:
            y = noise_sequence(ring_y[name], cycles * n_div, f_out, rng)
            x[name] = mdll_edges(f_out, n_div, g, y=y)
    x["total"] = sum(x[name] for name in SOURCES)

    out = {"loop": loop, "g": g, "bw_hz": bw, "white_level": white_level, "flicker_coeff": flicker_coeff,
           "sigma_c_s": math.sqrt(white_level * t_out / 2), "spectra": {}, "rj_s": {}}
    for name, seq in x.items():
        f, l = phase_noise(seq, f_out)
        out["spectra"][name] = (f, l)
        out["rj_s"][name] = rms_jitter(f, l, f_out)
    f, l = out["spectra"]["total"]
    out["l_1mhz"], out["l_10mhz"] = level_at(f, l, 1e6), level_at(f, l, 10e6)
    out["free"] = lambda f: f_out ** 2 * (ring_y["ring_white"](f) + ring_y["ring_flicker"](f)
                                         + ring_y["converter"](f)) / (2 * f ** 2)
    return out


def smooth(f, l, per_decade=50):
    """Mean of L in log-spaced bins, for plotting."""
    edges = np.logspace(np.log10(f[0]), np.log10(f[-1]), int(per_decade * np.log10(f[-1] / f[0])) + 1)
    index = np.digitize(f, edges)
    keep = [i for i in np.unique(index) if np.any(index == i)]
    return (np.array([np.exp(np.mean(np.log(f[index == i]))) for i in keep]),
            np.array([np.mean(l[index == i]) for i in keep]))


def plot(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    labels = {"ring_white": "ring, white", "ring_flicker": "ring, flicker", "converter": "converter",
              "pump": "pump", "total": "total"}
    for name in SOURCES + ("total",):
        f, l = result["spectra"][name]
        keep = (f >= 1e5) & (f <= 1e9)
        f, l = smooth(f[keep], l[keep])
        ax.semilogx(f, 10 * np.log10(l), lw=2.0 if name == "total" else 1.0,
                    color="k" if name == "total" else None,
                    label=f"{labels[name]} ({result['rj_s'][name] * 1e12:.2f} ps)")
    f = np.logspace(5, 9, 200)
    ax.semilogx(f, 10 * np.log10(result["free"](f)), "k:", lw=1.0, label="free-running ring on its converter")
    for edge in BAND:
        ax.axvline(edge, color="0.6", lw=0.8, ls="--")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(-170, -60)
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("run", help="folder with loop.json, isf.csv, ring_white.csv, ring_flicker.csv, "
                                "converter.csv and pump.csv")
    ap.add_argument("--plot", help="PNG of phase noise by source")
    ap.add_argument("--edges", type=int, default=EDGES)
    ap.add_argument("--seed", type=int, default=SEED)
    a = ap.parse_args(argv)
    print(f"jitter: reading {a.run}", flush=True)
    try:
        r = estimate(a.run, a.edges, a.seed)
    except JitterError as exc:
        print(f"jitter: FAILED: {exc}", file=sys.stderr)
        return 1
    loop = r["loop"]
    print("jitter: ESTIMATE from the ring's ISF and device noise from .noise (ngspice devices are "
          "silent in transient), not a measured jitter", flush=True)
    print(f"jitter: {a.edges} edges, seed {a.seed}, ring period jitter sigma_c {r['sigma_c_s'] * 1e15:.1f} fs "
          "(white part)", flush=True)
    print(f"rj_ps = {r['rj_s']['total'] * 1e12:.3f}")
    print(f"rj_ring_ps = {math.hypot(r['rj_s']['ring_white'], r['rj_s']['ring_flicker']) * 1e12:.3f}")
    print(f"rj_ring_white_ps = {r['rj_s']['ring_white'] * 1e12:.3f}")
    print(f"rj_ring_flicker_ps = {r['rj_s']['ring_flicker'] * 1e12:.3f}")
    print(f"rj_conv_ps = {r['rj_s']['converter'] * 1e12:.3f}")
    print(f"rj_pump_ps = {r['rj_s']['pump'] * 1e12:.3f}")
    print(f"g = {r['g']:.4f}")
    print(f"bw_mhz = {r['bw_hz'] / 1e6:.3f}")
    print(f"l_1mhz_dbc = {r['l_1mhz']:.1f}")
    print(f"l_10mhz_dbc = {r['l_10mhz']:.1f}")
    if a.plot:
        plot(r, a.plot, f"Phase noise estimate at {loop['f_out_hz'] / 1e9:.2f} GHz, {loop['label']}")
        print(f"jitter: plot {a.plot}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
