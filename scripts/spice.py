"""Deck runner: one ngspice deck at one corner."""
import hashlib
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
OSDI = PDK / "models" / "osdi" / "bsimcmg.osdi"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
LEVELS = ["mdll_ring.sp", "mdll_core.sp"]   # hierarchy above the leaf blocks
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# ngspice reports some failures in its log and still exits 0
FATAL = re.compile(r"(?i)(error|timestep too small|singular matrix|"
                   r"no convergence|aborted|fatal|cannot|could not)")
BENIGN = re.compile(r"(?i)(model issue|unrecognized parameter|warning)")
INCLUDE = re.compile(r'^([ \t]*\.(?:include|inc)[ \t]+)"?([^"\s]+)"?', re.I | re.M)
OSDI_LINE = re.compile(r"^(\s*osdi\s+)(\S+)", re.M)
CACHE = ROOT / "build" / "deckcache"
# a literal tran line: step and stop time
TRAN = re.compile(r"^([ \t]*\.?tran[ \t]+)(\S+)([ \t]+)(\S+)", re.I | re.M)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(f|p|n|u|m|)s?$", re.I)


class SpiceError(RuntimeError):
    pass


def corner(name, temp=None):
    """The corner's supply, temperature and parameters, from the locked table."""
    spec = tomllib.loads((ROOT / "signoff" / "mdll.limits.toml").read_text())
    for c in spec["corner"]:
        if c["name"] == name:
            out = {"name": name, "process": c["process"], "vdd": c["vdd"],
                   "temp": c["temp"] if temp is None else temp}
            out.update(c["params"])
            return out
    raise SpiceError(f"no corner {name!r} in signoff/mdll.limits.toml")


def env_corner():
    """The corner that signoff set in the environment, or None outside signoff."""
    if "SIGNOFF_CORNER" not in os.environ:
        return None
    e = os.environ
    return {"name": e["SIGNOFF_CORNER"], "process": e.get("SIGNOFF_PROCESS", e["SIGNOFF_CORNER"]),
            "vdd": float(e["SIGNOFF_VDD"]), "temp": float(e["SIGNOFF_TEMP"]),
            "rspread": float(e["SIGNOFF_RSPREAD"]), "cspread": float(e["SIGNOFF_CSPREAD"]),
            "cwire": float(e["SIGNOFF_CWIRE"])}


def header_text(c, extra=None):
    lines = [f"* corner {c['name']} temp={c['temp']}",
             f".include {PDK / 'models' / 'ngspice' / MODELS[c['process']]}",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}",
             f".param rspread={c['rspread']}",
             f".param cspread={c['cspread']}",
             f".param cwire={c['cwire']}"]
    for k, v in (extra or {}).items():
        lines.append(f".param {k}={v}")
    return "\n".join(lines) + "\n"


def cells_text():
    parts = []
    for p in sorted((ROOT / "spice").glob("*.sp")):
        if p.name not in LEVELS:
            parts.append(f"* ---- {p.name}\n" + p.read_text())
    return "\n".join(parts) + "\n"


def levels_text():
    return "\n".join((ROOT / "spice" / n).read_text() for n in LEVELS) + "\n"


def prepare(run_dir, c, extra=None):
    """Make a run folder with .spiceinit, header.spice and cells.spice."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    if env_corner() is not None and os.environ.get("SIGNOFF_HEADER"):
        # the decks include signoff's own header and netlist, plus the bench's
        # extra parameters
        text = f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
        for k, v in (extra or {}).items():
            text += f".param {k}={v}\n"
        (run_dir / "header.spice").write_text(text)
        (run_dir / "cells.spice").write_text(f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n')
    else:
        (run_dir / "header.spice").write_text(header_text(c, extra))
        (run_dir / "cells.spice").write_text(cells_text())
    (run_dir / "levels.spice").write_text(levels_text())
    (run_dir / "drivers.spice").write_text((ROOT / "benches" / "drivers.sp").read_text())
    return run_dir


_DIGESTS = {}


def file_digest(path):
    """Digest of a file's text, its includes replaced by their own digests."""
    path = Path(path).resolve()
    if not path.is_file():
        raise SpiceError(f"included file {path} is missing")
    st = path.stat()
    memo = (str(path), st.st_mtime_ns, st.st_size)
    if memo not in _DIGESTS:
        _DIGESTS[memo] = text_digest(path.read_text(errors="replace"), path.parent)
    return _DIGESTS[memo]


def text_digest(text, base):
    """Digest of deck text: what it simulates, not where its files lie."""
    def swap(m):
        target = Path(m.group(2))
        return m.group(1) + file_digest(target if target.is_absolute() else base / target)
    # comment lines and trailing blanks change nothing that is simulated
    lines = [l.rstrip() for l in INCLUDE.sub(swap, text).splitlines() if not l.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(l for l in lines if l).encode()).hexdigest()


def deck_key(deck_text, run_dir):
    """Cache key of a deck in its run folder: the deck, every file it includes, .spiceinit."""
    run_dir = Path(run_dir)
    init = (run_dir / ".spiceinit").read_text() if (run_dir / ".spiceinit").exists() else ""
    init = OSDI_LINE.sub(lambda m: m.group(1) + file_digest(m.group(2)), init)
    return hashlib.sha256((text_digest(deck_text, run_dir) + init).encode()).hexdigest()


def seconds(text):
    """A literal time of a deck (4p, 1.2u, 3e-9) in s, or None for an expression."""
    m = NUMBER.match(text.strip())
    if not m:
        return None
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def off_grid(step, stop):
    """The stop time, moved a third of a step later where it lies on the step's grid.

    A run that stops on the grid can end on a sliver of a step and abort on these
    cards (doc/notes/02-tran-abort-at-tstop)."""
    if not (step > 0 and stop > 0):
        raise SpiceError(f"tran step {step} and stop {stop} must be positive")
    n = stop / step
    return stop + step / 3 if abs(n - round(n)) < 1e-3 else stop


def tran_off_grid(deck_text):
    """Deck text with every literal tran stop time moved off its step grid."""
    def move(m):
        step, stop = seconds(m.group(2)), seconds(m.group(4))
        if step is None or stop is None:
            return m.group(0)
        moved = off_grid(step, stop)
        if moved == stop:
            return m.group(0)
        return f"{m.group(1)}{m.group(2)}{m.group(3)}{moved * 1e9:.6f}n"
    return TRAN.sub(move, deck_text)


def run(deck_text, run_dir, name="deck", timeout=3600, niceness=5, cache=False):
    """Run one deck in run_dir; return its log text. Raise on any failure.

    With cache, a deck whose text and included files equal those of a deck that
    already passed is not simulated again: its log is taken from build/deckcache.
    Only decks whose whole result is their log may use it."""
    run_dir = Path(run_dir)
    deck = run_dir / f"{name}.sp"
    deck_text = tran_off_grid(deck_text)
    deck.write_text(deck_text)
    log = run_dir / f"{name}.log"
    if cache:
        key = deck_key(deck_text, run_dir)
        hit = CACHE / f"{key}.log"
        if hit.exists():
            text = hit.read_text()
            log.write_text(text)
            return text
    # Run short decks below the loop bench's lock run (niceness 0), the longest
    # job of a sign-off run, so that it keeps its core while the rest share theirs.
    cmd = ["ngspice", "-b", deck.name]
    if niceness:
        cmd = ["nice", "-n", str(niceness)] + cmd
    try:
        p = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"{deck}: ngspice ran past {timeout} s") from exc
    text = p.stdout + p.stderr
    log.write_text(text)
    if p.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exit {p.returncode}; see {log}")
    bad = [l for l in text.splitlines()
           if FATAL.search(l) and not BENIGN.search(l) and not l.startswith("Circuit:")]
    if bad:
        raise SpiceError(f"{deck}: {bad[0].strip()} (see {log})")
    if cache:
        # write then rename, so that a parallel run never reads half a log
        CACHE.mkdir(parents=True, exist_ok=True)
        part = CACHE / f"{key}.{os.getpid()}.part"
        part.write_text(text)
        part.replace(CACHE / f"{key}.log")
    return text


def figures(text):
    """The `name = number` lines of a log, each name with its list of values."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out.setdefault(m.group(1), []).append(float(m.group(2)))
    return out


def main(argv):
    """python3 scripts/spice.py DECK [--corner tt] [--temp T] [--vdd V] [--rspread R] [--cspread C] [--dir RUN] [--set k=v ...]"""
    import argparse
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--rspread", type=float)
    ap.add_argument("--cspread", type=float)
    ap.add_argument("--dir")
    ap.add_argument("--set", action="append", default=[])
    a = ap.parse_args(argv)
    c = env_corner() or corner(a.corner, a.temp)
    # override the supply and spreads for crossings of corners
    for key in ("vdd", "rspread", "cspread"):
        if getattr(a, key) is not None:
            c[key] = getattr(a, key)
    extra = dict(kv.split("=", 1) for kv in a.set)
    run_dir = Path(a.dir or ROOT / "build" / "runs" / f"{Path(a.deck).stem}_{c['name']}")
    prepare(run_dir, c, extra)
    try:
        text = run(Path(a.deck).read_text(), run_dir, Path(a.deck).stem)
    except SpiceError as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))


def read_raw(path):
    """Read an ngspice binary rawfile (real transient): {name: numpy array}."""
    import numpy as np
    data = Path(path).read_bytes()
    head, _, body = data.partition(b"Binary:\n")
    lines = head.decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    for i, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for v in lines[i + 1:i + 1 + nvar]:
                names.append(v.split()[1].lower())
    if not nvar or npts is None or len(names) != nvar:
        raise SpiceError(f"{path}: not a readable binary rawfile")
    arr = np.frombuffer(body[:8 * nvar * npts], dtype="<f8")
    if arr.size != nvar * npts:
        raise SpiceError(f"{path}: rawfile cut short ({arr.size} of {nvar * npts} values)")
    arr = arr.reshape(npts, nvar)
    return {n: arr[:, j].copy() for j, n in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    import numpy as np
    a, b = v[:-1] - level, v[1:] - level
    idx = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])
