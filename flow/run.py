#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 3600
TIMING_TIMEOUT_S = 600
NUM_CORES = 2
LOG_TAIL_LINES = 40


class FlowError(Exception):
    pass


# REPORT PARSING

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_paths(text):
    """(corner, check, slack) of every path in an OpenSTA report_checks report."""
    paths = []
    for block in re.split(r"^(?=Startpoint:)", text, flags=re.M)[1:]:
        check = re.search(r"^Path Type: (max|min)\s*$", block, re.M)
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.M)
        slacks = re.findall(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", block, re.M)
        if not check or not corner or len(slacks) != 1:
            raise FlowError(f"unparsed path in timing report: {block.splitlines()[0]}")
        number, verdict = slacks[0]
        try:
            slack = float(number)
        except ValueError:
            raise FlowError(f"unparsed slack in timing report: {number}") from None
        if (verdict == "MET" and slack < 0) or (verdict == "VIOLATED" and slack > 0):
            raise FlowError(f"slack {number} disagrees with its verdict {verdict}")
        paths.append((corner.group(1), check.group(1), slack))
    return paths


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, each of which must report both checks."""
    paths = read_paths(text)
    worst = {}
    for corner, check, slack in paths:
        if corner not in corners:
            raise FlowError(f"timing report has an unexpected corner {corner}")
        worst[check] = min(worst.get(check, slack), slack)
    for corner in corners:
        for check in ("max", "min"):
            if not any(path[:2] == (corner, check) for path in paths):
                raise FlowError(f"timing report has no {check} path at corner {corner}")
    return worst["max"], worst["min"]


def route_violations(text):
    """Detailed route's final DRC count from its metrics."""
    try:
        metrics = json.loads(text)
        count = metrics["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("route metrics hold no final DRC count") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics hold an invalid DRC count: {count!r}")
    return count


# FLOW

def run_step(command, log, timeout):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s, log {log}") from None
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error.strerror}") from None
    if result.returncode != 0:
        tail = read_text(log).splitlines()[-LOG_TAIL_LINES:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {result.returncode}, log {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Results of an earlier run are removed, so make cannot keep a stale stage.
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)

    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]
    run_step(make + ["finish"], work / "flow.log", FLOW_TIMEOUT_S)

    run_step(make + ["run", f"RUN_SCRIPT={FLOW_DIR / 'timing.tcl'}",
                     "RUN_LOG_NAME_STEM=6_signoff_timing"],
             work / "timing.log", TIMING_TIMEOUT_S)

    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    setup, hold = worst_slacks(read_text(reports / "6_signoff_timing.rpt"))
    violations = route_violations(read_text(logs / "5_2_route.json"))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
