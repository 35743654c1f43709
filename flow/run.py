# ==============================================================================
# run.py : controller through the stock OpenROAD flow, slack and violations
# ==============================================================================
# Runs the flow from synthesis to the final database in build/flow, times the
# routed design at the slow and fast corners and prints three figures.  Any
# failed step or unread figure exits non-zero.

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
WORK      = ROOT / "build" / "flow"
VARIANT   = WORK / "{}" / "ihp-sg13g2" / "controller" / "base"
THREADS   = "2"                   # the machine is shared


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env):
    with open(log, "w") as out:
        status = subprocess.call(command, cwd=WORK, env=env, stdout=out,
                                 stderr=subprocess.STDOUT)
    if status != 0:
        lines = Path(log).read_text(errors="replace").splitlines()
        print("\n".join(lines[-40:]), file=sys.stderr)
        fail(f"{command[0]} exited with {status}, see {log}")
    return Path(log).read_text(errors="replace")


def main():
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            fail(f"missing tool: {tool}")
    if not (FLOW_HOME / "Makefile").is_file():
        fail(f"missing OpenROAD-flow-scripts at {FLOW_HOME}")

    # A fresh run each time, so no stale result is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    env = dict(os.environ,
               FLOW_HOME=str(FLOW_HOME),
               WORK_HOME=str(WORK),
               PROJECT_DIR=str(ROOT),
               CONTROLLER_SDC=str(ROOT / "flow" / "constraint.sdc"),
               NUM_CORES=THREADS)
    make = ["make", "-f", str(FLOW_HOME / "Makefile"),
            f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"FLOW_HOME={FLOW_HOME}", f"WORK_HOME={WORK}",
            f"NUM_CORES={THREADS}", "finish"]
    run(make, WORK / "make.log", env)

    # Library lists as the flow's platform sets them
    variables = run(make[:-1] + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
                    WORK / "libraries.log", env)
    for corner in ("SLOW", "FAST"):
        found = re.search(rf"^{corner}_LIB_FILES ?[:=] (.+)$", variables, re.M)
        if not found:
            fail(f"{corner}_LIB_FILES not read from the flow")
        env[f"{corner}_LIB_FILES"] = found.group(1).strip()

    # Timing of the routed design
    env["RESULTS_DIR"]  = str(VARIANT.as_posix().format("results"))
    env["FLOW_REPORTS"] = str(VARIANT.as_posix().format("reports"))
    timing = run(["openroad", "-no_init", "-exit", "-threads", THREADS,
                  str(ROOT / "flow" / "timing.tcl")], WORK / "timing.log", env)
    # Drivers without parasitics, each listed under its count on its own line
    listed = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", timing, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers", timing, re.M)
    if not listed or not partial:
        fail(f"no parasitic annotation report in {WORK / 'timing.log'}")
    open_outputs = set(re.findall(r"^open output (\S+)$", timing, re.M))
    bare = set(listed.group(2).split()) - open_outputs
    if bare or int(partial.group(1)) != 0:
        fail(f"drivers without parasitics {sorted(bare)}, see {WORK / 'timing.log'}")
    slack = dict(re.findall(r"^slack (setup|hold) (\S+)$", timing, re.M))
    counts = re.search(r"^count cells (\d+) registers (\d+)$", timing, re.M)
    for check in ("setup", "hold"):
        try:
            value = float(slack[check])
        except (KeyError, ValueError):
            fail(f"no {check} slack in {WORK / 'timing.log'}")
        if abs(value) > 1e6:
            fail(f"{check} slack {value} is unconstrained")
        slack[check] = value
    if not counts:
        fail("no cell count in the timing log")

    # Violations left by the detailed router
    metrics = Path(VARIANT.as_posix().format("logs")) / "5_2_route.json"
    try:
        violations = int(json.loads(metrics.read_text())["detailedroute__route__drc_errors"])
    except (OSError, KeyError, ValueError) as error:
        fail(f"no detailed-route violation count in {metrics}: {error}")

    print(f"controller: {counts.group(1)} cells, {counts.group(2)} registers")
    print(f"setup_slack_ns = {slack['setup']:.3f}")
    print(f"hold_slack_ns = {slack['hold']:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
