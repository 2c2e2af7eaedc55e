#!/usr/bin/env python3
"""Logic bench"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ["reset", "cold_200", "cold_250", "cold_300", "nofit", "end_codes", "offsets",
         "track", "windows", "relock_a", "relock_b", "relock_c", "relock_d", "relock_e", "relock_f", "relock_g", "relock_h", "tc", "override",
         "override_relock", "lock_rules", "override_reset", "trips", "ref_stop", "acq_length"]
# cases run again on every other corner's fitted parameters in model/
CORNER_CASES = ["trips", "relock_f", "relock_g", "relock_h"]
CORNERS = ("tt", "ss", "ff")
# cases that need the logic compiled in override from reset
OVERRIDE_CASES = {"override_reset"}
DONE = re.compile(r"^case (\S+) done: (\d+) failed checks$")


def model_sources():
    files = sorted((ROOT / "model").glob("*.sv"))
    if not files:
        raise RuntimeError("no model sources in model/")
    return files


def compile_bench(out, override):
    vvp = out / ("logic_tb_override.vvp" if override else "logic_tb.vvp")
    cmd = ["iverilog", "-g2012", "-o", str(vvp), "-s", "mdll_tb",
           f"-Pmdll_tb.OVERRIDE_RESET={int(override)}",
           str(ROOT / "rtl" / "mdll_ctrl.sv"), *map(str, model_sources()),
           str(ROOT / "tb" / "mdll_tb.sv")]
    p = subprocess.run(cmd, capture_output=True, text=True)
    (out / f"compile{'_override' if override else ''}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + (p.stdout + p.stderr)[-3000:])
    return vvp


def run_case(vvp, name, params, out, log_name=None):
    cmd = ["vvp", "-n", str(vvp), f"+case={name}", f"+params={params}"]
    start = time.monotonic()
    p = subprocess.Popen(cmd, cwd=out, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    count = None
    log_path = out / f"{log_name or name}.log"
    with open(log_path, "w") as log:
        for line in p.stdout:
            log.write(line)
            line = line.rstrip("\n")
            m = DONE.match(line)
            if m and m.group(1) == name:
                count = int(m.group(2))
            elif line.startswith("  "):
                print(line, flush=True)
    rc = p.wait()
    if rc != 0:
        raise RuntimeError(f"case {name}: vvp exited with {rc} (log {log_path})")
    if count is None:
        raise RuntimeError(f"case {name}: no count line (log {log_path})")
    return count, time.monotonic() - start


def main():
    ap = argparse.ArgumentParser(description="the logic's testbench around the model")
    ap.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    ap.add_argument("--params", default=str(ROOT / "model" / "params_tt.txt"))
    ap.add_argument("cases", nargs="*", default=CASES)
    args = ap.parse_args()
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    out.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()
    if not params.is_file():
        print(f"error: parameter file {params} is missing", flush=True)
        return 1
    try:
        print(f"compiling the logic, the model and the testbench into {out}", flush=True)
        vvp = {False: compile_bench(out, False), True: compile_bench(out, True)}
        runs = [(name, params) for name in args.cases]
        for name in args.cases:
            if name in CORNER_CASES:
                for corner in CORNERS:
                    p = (ROOT / "model" / f"params_{corner}.txt").resolve()
                    if not p.is_file():
                        raise RuntimeError(f"case {name} needs {p.relative_to(ROOT)}, which is missing")
                    if p != params:
                        runs.append((name, p))
        total = 0
        for name, par in runs:
            if name not in CASES:
                raise RuntimeError(f"unknown case {name}")
            label = name if par == params else f"{name} on {par.stem}"
            print(f"case {label}", flush=True)
            count, seconds = run_case(vvp[name in OVERRIDE_CASES], name, par, out,
                                      log_name=label.replace(" ", "_"))
            print(f"case {label}: {'pass' if count == 0 else f'{count} failed checks'} "
                  f"({seconds:.1f} s)", flush=True)
            total += count
    except (RuntimeError, OSError) as exc:
        print(f"error: {exc}", flush=True)
        return 1
    print(f"failures = {total}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
