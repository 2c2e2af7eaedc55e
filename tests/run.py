#!/usr/bin/env python3
"""Lamtic tests: sign-off run, measurement tests and review decks."""
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spice  # noqa: E402

# review decks at tt: (finding, deck, deck parameters, {figure: (low, high)})
DR2_CASES = ("f32_early", "f32_late", "f48_early", "f48_late")
REVIEW = [
    ("DR-1", "benches/review/dr1.sp", {}, {"dr1_launch_ok": (1, 1), "dr1_early_fast": (1, 1), "dr1_early_slow": (0, 0)}),
    *[(f"DR-2 {c}", "benches/review/dr2.sp", {"dr2case": i + 1},
       {f"dr2_missed_{c}": (0, 0), f"dr2_dev_ps_{c}": (-1.0, 1.0)}) for i, c in enumerate(DR2_CASES)],
    ("DR-3", "benches/review/dr3.sp", {}, {f"dr3_trip_{s}_k{k}": (0.85, 1.15) for s in ("pos", "neg") for k in (0, 31, 62)}),
    ("DR-6", "benches/review/dr6.sp", {}, {"dr6_ring_ghz": (0.05, 100.0), "dr6_icp_ua": (0.01, 1e6)}),
]
# Simulator processes: the measurement tests first (short decks, eight at once);
# then signoff beside the review decks, which run one at a time, longest first.
# Every bench run holds one process, so signoff's seven runs at once and the
# review deck make at most eight.
SIGNOFF_JOBS = 7
UNIT_JOBS = 8
RAN = re.compile(r"^Ran (\d+) tests? in")
PRINT = threading.Lock()


def say(text):
    with PRINT:
        print(text, flush=True)


def run_review(item):
    finding, deck, params, bands = item
    path = ROOT / deck
    if not path.exists():
        return finding, "fail", [f"{deck} is missing"]
    run_dir = ROOT / "build" / "review" / finding.replace(" ", "_")
    say(f"[start] {finding}: {deck} at tt")
    try:
        spice.prepare(run_dir, spice.corner("tt"), params)
        figs = spice.figures(spice.run(path.read_text(), run_dir, path.stem))
    except spice.SpiceError as exc:
        return finding, "fail", [str(exc)]
    notes, missed = [], False
    for name, (lo, hi) in bands.items():
        if name not in figs:
            return finding, "fail", [f"{deck} printed no {name}"]
        for v in figs[name]:
            ok = lo <= v <= hi
            missed |= not ok
            notes.append(f"{name} = {v:.4g} ({'within' if ok else 'MISS, outside'} {lo:g}..{hi:g})")
    return finding, "miss" if missed else "pass", notes


def run_unit(path):
    """One measurement test module under unittest; it must run at least one test."""
    name = f"tests/{path.name}"
    say(f"[start] {name}")
    p = subprocess.run([sys.executable, "-m", "unittest", "-v", f"tests.{path.stem}"],
                       cwd=ROOT, capture_output=True, text=True)
    text = p.stdout + p.stderr
    counts = [int(m.group(1)) for m in map(RAN.match, text.splitlines()) if m]
    if p.returncode != 0 or not counts or counts[-1] == 0:
        tail = [l for l in text.splitlines() if l.strip()][-6:]
        return name, "fail", tail or ["no output"]
    return name, "pass", [f"{counts[-1]} tests"]


def run_signoff():
    """signoff run, its lines streamed as they come; its last line is the verdict."""
    cmd = ["signoff", "run", "-j", str(SIGNOFF_JOBS), "signoff/mdll.toml"]
    say("[start] " + " ".join(cmd))
    (ROOT / "build").mkdir(exist_ok=True)
    lines = []
    with open(ROOT / "build" / "signoff-run.log", "w") as log:
        p = subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, bufsize=1)
        for line in p.stdout:
            log.write(line)
            lines.append(line.rstrip())
            say("  signoff| " + line.rstrip())
        p.wait()
    last = next((l for l in reversed(lines) if l.strip()), "(no output)")
    ok = p.returncode == 0 and last.startswith("SIGNOFF") and "FAIL" not in last and "ERROR" not in last
    return "signoff run", "pass" if ok else "fail", [last]


def main():
    review_only = "--review-only" in sys.argv[1:]
    start = time.time()
    units = sorted((ROOT / "tests").glob("test_*.py"))
    results = []

    def report(name, status, notes):
        results.append((name, status))
        say(f"[{status}] {name} ({(time.time() - start) / 60:.1f} min)")
        for n in notes:
            say(f"    {n}")

    def collect(jobs):
        for job in as_completed(jobs):
            report(*job.result())

    def review_all():
        for item in REVIEW:
            report(*run_review(item))

    # measurement tests first
    with ThreadPoolExecutor(max_workers=UNIT_JOBS) as pool:
        collect([pool.submit(run_unit, u) for u in units])

    # then the sign-off run beside the review decks, one deck at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        decks = pool.submit(review_all)
        if not review_only:
            collect([pool.submit(run_signoff)])
        decks.result()
    passed = sum(1 for _, s in results if s != "fail")
    failed = len(results) - passed
    misses = [n for n, s in results if s == "miss"]
    if misses:
        say("listed misses (on signoff/pending, not failing this run): " + ", ".join(misses))
    summary = f"{passed} passed, {failed} failed"
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "test-summary.txt").write_text(summary + "\n")
    say(summary)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
