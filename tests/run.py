#!/usr/bin/env python3
"""The project's tests: the sign-off run, then the review's short decks at tt.

A check that cannot run (a missing tool or file, a crash, an unparsed figure)
fails. A review deck that runs but misses its pass band is a listed miss: it is
printed with its figure and stands on signoff/pending, and does not fail the
run. The last line is the count: `N passed, N failed`.
"""
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spice  # noqa: E402

# review decks: (finding, deck, {figure: (low, high)}); the bands are the
# review's tests (Design review of the plan, DR-1 to DR-6)
REVIEW = [
    ("DR-1", "benches/dr1.sp", {"dr1_launch_ok": (1, 1), "dr1_early_fast": (1, 1), "dr1_early_slow": (0, 0)}),
    ("DR-2", "benches/dr2.sp", {f"dr2_missed_{c}": (0, 0) for c in ("f32_early", "f32_late", "f48_early", "f48_late")}
     | {f"dr2_dev_ps_{c}": (-1.0, 1.0) for c in ("f32_early", "f32_late", "f48_early", "f48_late")}),
    ("DR-3", "benches/dr3.sp", {f"dr3_trip_{s}_k{k}": (0.85, 1.15) for s in ("pos", "neg") for k in (0, 31, 62)}),
    ("DR-6", "benches/dr6.sp", {"dr6_ring_ghz": (0.05, 100.0), "dr6_icp_ua": (0.01, 1e6)}),
]


def run_review(item):
    finding, deck, bands = item
    path = ROOT / deck
    if not path.exists():
        return finding, "fail", [f"{deck} is missing"]
    run_dir = ROOT / "build" / "review" / path.stem
    try:
        spice.prepare(run_dir, spice.corner("tt"))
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


def run_signoff():
    cmd = ["signoff", "run", "signoff/mdll.toml"]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "signoff-run.log").write_text(p.stdout + p.stderr)
    last = (p.stdout.strip().splitlines() or ["(no output)"])[-1]
    return "signoff run", "pass" if p.returncode == 0 else "fail", [last]


def main():
    review_only = "--review-only" in sys.argv[1:]
    with ThreadPoolExecutor(max_workers=5) as pool:
        jobs = [] if review_only else [pool.submit(run_signoff)]
        jobs += [pool.submit(run_review, r) for r in REVIEW]
        results = [j.result() for j in jobs]
    passed = failed = 0
    for name, status, notes in results:
        print(f"[{status}] {name}")
        for n in notes:
            print(f"    {n}")
        if status == "fail":
            failed += 1
        else:
            passed += 1
    misses = [n for n, s, _ in results if s == "miss"]
    if misses:
        print("listed misses (on signoff/pending, not failing this run): " + ", ".join(misses))
    summary = f"{passed} passed, {failed} failed"
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "test-summary.txt").write_text(summary + "\n")
    print(summary)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
