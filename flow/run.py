#!/usr/bin/env python3
"""Runs rovphase_ctrl through the stock OpenROAD flow and prints its slack and route figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "rovphase_ctrl"
PLATFORM = "ihp-sg13g2"
CORES = 2
CORNERS = {"slow", "fast"}
RESOLUTION = 0.01

RULE = re.compile(r"^=+\s*$", re.MULTILINE)
NUMBER = r"(-?\d+(?:\.\d+)?)"
SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^\s*Corner:\s*(\S+)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTED = "[INFO DRT-0198] Complete detail routing."


class FlowError(Exception):
    pass


def sections(report):
    """The report's sections by title, as report_metrics writes them."""
    found = {}
    for chunk in RULE.split(report)[1:]:
        lines = chunk.strip("\n").splitlines()
        if len(lines) < 2 or not set(lines[1].strip()) <= {"-"}:
            raise FlowError(f"section without a title: {chunk[:60]!r}")
        found[lines[0].strip()] = "\n".join(lines[2:])
    return found


def section(report, title):
    found = sections(report)
    if title not in found:
        raise FlowError(f"the report has no section '{title}'")
    return found[title]


def path_slacks(text):
    """(corner, slack) of every path in a report_checks section."""
    paths = re.split(r"^Startpoint:", text, flags=re.MULTILINE)[1:]
    if not paths:
        raise FlowError("the section holds no timing path")
    slacks = []
    for path in paths:
        corners = [match.group(1) for match in map(CORNER.match, path.splitlines()) if match]
        slack_lines = [line for line in path.splitlines() if "slack (" in line]
        if len(corners) != 1 or len(slack_lines) != 1:
            raise FlowError(f"a path without one corner and one slack: {path.splitlines()[0].strip()}")
        match = SLACK.match(slack_lines[0])
        if not match:
            raise FlowError(f"unreadable slack line: {slack_lines[0].strip()}")
        slack, violated = float(match.group(1)), match.group(2) == "VIOLATED"
        if (violated and slack > 0) or (not violated and slack < 0):
            raise FlowError(f"slack and verdict disagree: {slack_lines[0].strip()}")

        # the report rounds to 10 ps, and a miss smaller than that must not read as met
        if violated and slack == 0:
            slack = -RESOLUTION
        slacks.append((corners[0], slack))
    return slacks


def report_corners(report):
    """Corners whose Liberty the final report loaded, from its power section."""
    text = section(report, "finish report_power")
    return {match.group(1) for match in map(CORNER.match, text.splitlines()) if match}


def worst_slacks(report):
    """Worst setup and hold slack of the final report, each over every path group and corner."""
    loaded = report_corners(report)
    if loaded != CORNERS:
        raise FlowError(f"the report timed corners {sorted(loaded)}, not {sorted(CORNERS)}")

    worst = []
    for check in ("max", "min"):
        slacks = path_slacks(section(report, f"finish report_checks -path_delay {check}"))
        strangers = {corner for corner, _ in slacks} - CORNERS
        if strangers:
            raise FlowError(f"paths at unknown corners {sorted(strangers)}")
        worst.append(min(slack for _, slack in slacks))
    return tuple(worst)


def route_violations(log):
    """Violations left by the detailed router, from its last iteration."""
    counts = []
    for line in log.splitlines():
        if "DRT-0199" in line:
            match = VIOLATIONS.match(line.strip())
            if not match:
                raise FlowError(f"unreadable violation count: {line.strip()}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the route log holds no violation count")
    if ROUTED not in log:
        raise FlowError("the route log does not show the detailed route completing")
    return counts[-1]


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # yosys-abc can hang with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow stopped with exit code {result.returncode} (see {work / 'flow.log'})")


def main():
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = ROOT / "build" / "flow"

    try:
        run_flow(work)
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        setup, hold = worst_slacks(read(reports / "6_finish.rpt"))
        violations = route_violations(read(logs / "5_2_route.log"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.2f}")
    print(f"hold_slack_ns = {hold:.2f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
