#!/usr/bin/env python3

import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "jr_ctrl"
SOURCES = ["flow/config.mk", "flow/jr_ctrl.sdc", "flow/make_tracks.tcl", "flow/fastroute.tcl",
           "flow/timing.tcl", "rtl/jr_ctrl.sv"]
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_METRIC = "detailedroute__route__drc_errors"

# an unconstrained design reads about 1e30 ns
NO_PATH_NS = 1e6


class ReportError(Exception):
    pass


def read_timing(text):
    """Worst setup and hold slack over both corners from the report of flow/timing.tcl."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CHECKS or fields[1] not in CORNERS:
            raise ReportError(f"unreadable timing line: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"unreadable slack: {line!r}") from None
        if not math.isfinite(value) or abs(value) > NO_PATH_NS:
            raise ReportError(f"no timed path: {line!r}")
        slack[fields[0], fields[1]] = value
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slack]
    if missing:
        raise ReportError(f"timing report lacks {', '.join(missing)}")
    return slack


def read_route(text):
    """Violation count of the final detailed route from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable route metrics: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"route metrics lack {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{ROUTE_METRIC} is not a count: {count!r}")
    return count


def read_report(path, reader):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return reader(path.read_text())


def run_folder():
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder = ROOT / "build" / "flow"
    shutil.rmtree(folder, ignore_errors=True)
    return folder


def run(command, log, env=None):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = log.read_text().splitlines()[-30:]
        print("\n".join(tail))
        print(f"{command[0]} failed with status {status}, log in {log}")
        sys.exit(1)


def orfs(folder, target):
    """The stock flow to one of its targets, on copies of the sources in the run folder."""
    design = folder / "design"
    design.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        shutil.copy(ROOT / source, design)
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={design / 'config.mk'}",
         f"WORK_HOME={folder}", target], folder / "flow.log")
    return folder / "results" / PLATFORM / DESIGN / "base"


def main():
    folder = run_folder()
    start = time.monotonic()
    results = orfs(folder, "finish")

    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    report = folder / "timing.rpt"
    env = dict(os.environ, PLATFORM_DIR=str(FLOW_HOME / "platforms" / PLATFORM),
               RESULTS_DIR=str(results), TIMING_REPORT=str(report))
    report.unlink(missing_ok=True)
    run(["openroad", "-exit", "-no_init", str(folder / "design" / "timing.tcl")], folder / "timing.log", env)

    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        slack = read_report(report, read_timing)
        violations = read_report(logs / "5_2_route.json", read_route)
    except ReportError as error:
        print(f"flow report: {error}")
        sys.exit(1)

    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slack[check, corner]:.4f}")
    print(f"setup_slack_ns = {min(slack['setup', corner] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack['hold', corner] for corner in CORNERS):.4f}")
    print(f"route_violations = {violations}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
