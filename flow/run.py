#!/usr/bin/env python3
"""Logic flow: mdll_ctrl from RTL to routed GDS on asap7, timed at slow and fast."""
import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import flowreport  # noqa: E402

HERE = ROOT / "flow"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
PERIOD_NS = 2.0
POWER_CORNER = "fast"
TOOLS = ("make", "yosys", "openroad")
# layers drawn in the picture (asap7 GDS numbers): M1 to M6 and the boundary
LAYERS = (("19/0", 0xb0b0b0), ("20/0", 0x3060d0), ("30/0", 0xd04040), ("40/0", 0x30a050),
          ("50/0", 0xe09020), ("60/0", 0x8040b0), ("235/0", 0x000000))


def say(text):
    print(text, flush=True)


def fail(text):
    say(f"flow: FAILED: {text}")
    sys.exit(1)


def flow_env(cores):
    env = dict(os.environ)
    # Yosys's abc hangs on a long TMPDIR, so give it a short one.
    env.update(TMPDIR="/tmp", LAMTIC_ROOT=str(ROOT), NUM_CORES=str(cores))
    return env


def make(run, env, *targets, log=None):
    cmd = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={HERE / 'config.mk'}",
           f"WORK_HOME={run}", *targets]
    with open(log or os.devnull, "w") as out:
        return subprocess.run(cmd, cwd=run, env=env, stdout=out, stderr=subprocess.STDOUT).returncode


def run_stages(run, env):
    logs = run / "stage_logs"
    logs.mkdir(exist_ok=True)
    for stage in STAGES:
        start = time.time()
        say(f"[flow] {stage}")
        rc = make(run, env, stage, log=logs / f"{stage}.log")
        if rc != 0:
            tail = (logs / f"{stage}.log").read_text(errors="replace").splitlines()[-15:]
            for line in tail:
                say(f"    {line}")
            fail(f"stage {stage} exited {rc} (log {logs / stage}.log)")
        say(f"[flow] {stage} done in {time.time() - start:.0f} s")


def lib_files(run, env):
    """The flow's slow and fast Liberty lists, as its own make variables give them."""
    p = subprocess.run(["make", "-s", "-f", f"{env['FLOW_HOME']}/Makefile",
                        f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={run}",
                        *[f"print-{v}" for v in CORNERS.values()]],
                       cwd=run, env=env, capture_output=True, text=True)
    libs = {}
    for line in p.stdout.splitlines():
        name, _, files = line.partition(":")
        if name in CORNERS.values():
            libs[name] = files.split()
    for corner, name in CORNERS.items():
        if p.returncode != 0 or not libs.get(name):
            fail(f"no Liberty list for the {corner} corner ({name})")
        missing = [f for f in libs[name] if not Path(f).is_file()]
        if missing:
            fail(f"{corner} Liberty missing: {missing[0]}")
    return {corner: libs[name] for corner, name in CORNERS.items()}


def time_corner(run, results, corner, libs, env):
    """One OpenROAD session at one corner; its report is parsed here."""
    report = run / f"timing_{corner}.rpt"
    env = dict(env, FLOW_LIBS=" ".join(libs), FLOW_ODB=str(results / "6_final.odb"),
               FLOW_SDC=str(HERE / "mdll_ctrl.sdc"), FLOW_SPEF=str(results / "6_final.spef"))
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(env[name]).is_file():
            fail(f"{env[name]} is missing")
    with open(report, "w") as out:
        rc = subprocess.run(["openroad", "-no_init", "-exit", str(HERE / "timing.tcl")], cwd=run,
                            env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        fail(f"timing at {corner} exited {rc} (report {report})")
    text = flowreport.read_text(report)
    if "section end" not in text.splitlines():
        fail(f"timing at {corner} stopped before its end (report {report})")
    registers = flowreport.clock_pins(text, PERIOD_NS)
    flowreport.check_setup_clean(text)
    setup, hold = flowreport.worst_slacks(text)
    say(f"[timing] {corner}: {registers} registers on the {PERIOD_NS} ns clock, "
        f"setup {setup:.3f} ns, hold {hold:.3f} ns")
    return {"setup": setup, "hold": hold, "text": text}


def part(text, name):
    return "\n".join(flowreport.section(text, name))


def layout_png(gds, png):
    """A picture of the routed block: the cells' M1 and the routing layers over them."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for source, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = source
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 0 if source != "235/0" else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 640, 640)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="build/flow", help="run folder, unless signoff gives one")
    ap.add_argument("--cores", type=int, default=3)
    ap.add_argument("--time-only", action="store_true", help="time and check an existing run")
    a = ap.parse_args()
    start = time.time()
    run = Path(os.environ.get("SIGNOFF_DIR") or a.out).resolve()
    run.mkdir(parents=True, exist_ok=True)

    # check the tools
    missing = [t for t in TOOLS if not shutil.which(t)]
    if not os.environ.get("FLOW_HOME") or not Path(os.environ["FLOW_HOME"], "Makefile").is_file():
        missing.append("FLOW_HOME")
    if missing:
        fail("missing " + ", ".join(missing))
    env = flow_env(a.cores)
    say(f"[flow] mdll_ctrl on asap7 in {run}, {a.cores} cores")

    # build the block from a clean run folder
    if not a.time_only:
        for folder in ("logs", "objects", "reports", "results", "stage_logs"):
            shutil.rmtree(run / folder, ignore_errors=True)
        run_stages(run, env)
    results = run / "results/asap7/mdll_ctrl/base"
    reports = run / "reports/asap7/mdll_ctrl/base"
    logs = run / "logs/asap7/mdll_ctrl/base"
    flow_minutes = (time.time() - start) / 60

    # time both corners
    libs = lib_files(run, env)
    try:
        timed = {corner: time_corner(run, results, corner, libs[corner], env) for corner in CORNERS}
        setup = flowreport.worst(t["setup"] for t in timed.values())
        hold = flowreport.worst(t["hold"] for t in timed.values())
        cells, area = flowreport.cell_usage(part(timed["slow"]["text"], "cells"))
        power = flowreport.total_power_mw(part(timed[POWER_CORNER]["text"], "power"))

        # count the router's violations
        drc = flowreport.drc_count(flowreport.read_text(reports / "5_route_drc.rpt"),
                                   flowreport.read_text(logs / "5_2_route.log"))
    except flowreport.ReportError as exc:
        fail(str(exc))
    say(f"[drc] {drc} violations in the detailed router's report")

    # draw the layout
    png = run / "flow_layout.png"
    try:
        layout_png(results / "6_final.gds", png)
    except Exception as exc:
        fail(f"layout picture: {exc}")
    say(f"[layout] {png}")

    for corner, t in timed.items():
        print(f"setup_slack_{corner}_ns = {t['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {t['hold']:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {drc}")
    print(f"area_um2 = {area:.2f}")
    print(f"power_mw = {power:.4f}")
    print(f"cells = {cells}")
    if not a.time_only:
        print(f"flow_minutes = {flow_minutes:.2f}")
    say(f"[flow] done in {(time.time() - start) / 60:.1f} min; power at the {POWER_CORNER} corner, "
        "inputs toggling once in ten cycles")
    return 0


if __name__ == "__main__":
    sys.exit(main())
