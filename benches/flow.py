#!/usr/bin/env python3
"""Calibration logic through the kit's stock OpenROAD flow, timed at the slow and fast corners."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
ROUTE_CHECK = ROOT / "flow" / "route_check.tcl"
CORNERS = ["slow", "fast"]
CORES = 2
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
# OpenSTA gives an endless slack where no path was timed
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


def run(command, log, env):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError("%s exited with %d, see %s" % (" ".join(map(str, command[:3])), result.returncode, log))
    return log.read_text()


def flow_variables(make, names, env):
    result = subprocess.run(make + ["print-%s" % name for name in names], capture_output=True, text=True, env=env, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError("the flow's variables could not be read: %s" % result.stderr.strip())
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError("the flow does not set %s" % ", ".join(missing))
    return found


def figure(text, name, source):
    matches = re.findall(r"^%s = (%s)$" % (re.escape(name), NUMBER), text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError("%s: expected one line '%s = number', found %d" % (source, name, len(matches)))
    return float(matches[0])


def router_violations(reports, logs):
    """Violations left by the detailed router, from its report and its metrics, which must agree."""
    report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    for path in (report, metrics):
        if not path.is_file():
            raise FlowError("no %s from the detailed router" % path)
    listed = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type"))
    counted = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(counted, int):
        raise FlowError("%s has no count of routing violations" % metrics)
    if counted != listed:
        raise FlowError("the router counted %d violations but listed %d in %s" % (counted, listed, report))
    return counted


def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc hangs with a long TMPDIR and no terminal
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES))
    flow_home = env.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    make = ["make", "-f", str(Path(flow_home, "Makefile")), "DESIGN_CONFIG=%s" % CONFIG,
            "WORK_HOME=%s" % work, "NUM_CORES=%d" % CORES]

    # RTL to the final routed design
    run(make + ["finish"], folder / "orfs.log", env)
    flow = flow_variables(make, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES"], env)
    results = Path(flow["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError("the flow left no %s" % (results / name))

    # Routing violations
    routed = router_violations(Path(flow["REPORTS_DIR"]), Path(flow["LOG_DIR"]))
    check_env = dict(env, FLOW_RESULTS=str(results), FLOW_DRC=str(folder / "final_drc.rpt"))
    text = run(["openroad", "-exit", "-no_init", "-threads", str(CORES), str(ROUTE_CHECK)], folder / "route_check.log", check_env)
    final = figure(text, "final_violations", "route_check.log")

    # Timing, one corner a session
    setup, hold, electrical = {}, {}, {}
    for corner in CORNERS:
        corner_env = dict(env, FLOW_CORNER=corner, FLOW_RESULTS=str(results), FLOW_SDC=flow["SDC_FILE"],
                          FLOW_LIBERTY=flow["%s_LIB_FILES" % corner.upper()])
        log = folder / ("timing_%s.log" % corner)
        text = run(["openroad", "-exit", "-no_init", "-threads", str(CORES), str(TIMING)], log, corner_env)
        setup[corner] = figure(text, "setup_slack_%s_ns" % corner, log.name)
        hold[corner] = figure(text, "hold_slack_%s_ns" % corner, log.name)
        electrical[corner] = figure(text, "electrical_violations_%s" % corner, log.name)
        for name, slack in (("setup", setup[corner]), ("hold", hold[corner])):
            if abs(slack) >= UNTIMED_NS:
                raise FlowError("no %s path was timed at the %s corner, see %s" % (name, corner, log))

    print("route_violations = %d" % max(routed, final))
    print("route_violations_router = %d" % routed)
    print("route_violations_final = %d" % final)
    print("setup_slack_ns = %.4f" % min(setup.values()))
    print("hold_slack_ns = %.4f" % min(hold.values()))
    for corner in CORNERS:
        print("setup_slack_%s_ns = %.4f" % (corner, setup[corner]))
        print("hold_slack_%s_ns = %.4f" % (corner, hold[corner]))
        print("electrical_violations_%s = %d" % (corner, electrical[corner]))
    print("flow: done in %.1f minutes" % ((time.monotonic() - start) / 60), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, subprocess.SubprocessError) as error:
        print("flow: %s" % error, file=sys.stderr)
        sys.exit(1)
