import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "run.py"

spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return (CASES / name).read_text()


def reverse_paths(text):
    blocks = re.split(r"^(?=Startpoint:)", text, flags=re.M)
    return blocks[0] + "".join(reversed(blocks[1:]))


# TIMING REPORT

def test_routed_report_gives_known_slacks():
    setup, hold = flow_run.worst_slacks(case("routed.rpt"))
    assert setup == pytest.approx(9.2233, abs=1e-4)
    assert hold == pytest.approx(0.1120, abs=1e-4)


def test_routed_report_holds_every_corner_and_check():
    paths = flow_run.read_paths(case("routed.rpt"))
    assert {(corner, check) for corner, check, _ in paths} == {
        ("slow", "max"), ("slow", "min"), ("fast", "max"), ("fast", "min")}


@pytest.mark.parametrize("order", [lambda text: text, reverse_paths])
def test_worst_corner_picked_in_either_order(order):
    # setup is worst at fast and hold at slow
    setup, hold = flow_run.worst_slacks(order(case("corners.rpt")))
    assert setup == pytest.approx(1.4)
    assert hold == pytest.approx(0.05)


@pytest.mark.parametrize("order", [lambda text: text, reverse_paths])
def test_negative_slack_stays_negative(order):
    setup, hold = flow_run.worst_slacks(order(case("violated.rpt")))
    assert setup == pytest.approx(-0.2345)
    assert hold == pytest.approx(-0.0123)


def test_missing_corner_fails():
    with pytest.raises(flow_run.FlowError, match="no min path at corner fast"):
        flow_run.worst_slacks(case("missing_corner.rpt"))


def test_unexpected_corner_fails():
    with pytest.raises(flow_run.FlowError, match="unexpected corner"):
        flow_run.worst_slacks(case("corners.rpt"), corners=("slow",))


def test_garbled_slack_fails():
    with pytest.raises(flow_run.FlowError, match="unparsed slack"):
        flow_run.worst_slacks(case("garbled.rpt"))


def test_truncated_report_fails():
    text = case("routed.rpt")
    with pytest.raises(flow_run.FlowError, match="unparsed path"):
        flow_run.worst_slacks(text[:text.rindex("slack (MET)")])


def test_verdict_against_sign_fails():
    text = case("corners.rpt").replace("1.4000   slack (MET)", "-1.4000   slack (MET)")
    with pytest.raises(flow_run.FlowError, match="disagrees"):
        flow_run.worst_slacks(text)


def test_empty_report_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slacks("No paths found.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="cannot read"):
        flow_run.read_text(tmp_path / "6_signoff_timing.rpt")


# ROUTE METRICS

def test_final_drc_count_not_first_iteration():
    assert flow_run.route_violations(case("route_three.json")) == 3


@pytest.mark.parametrize("name", ["route_no_count.json", "route_truncated.json"])
def test_garbled_route_metrics_fail(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(case(name))


@pytest.mark.parametrize("count", ["-1", "2.5", "\"0\"", "null", "true"])
def test_invalid_drc_count_fails(count):
    with pytest.raises(flow_run.FlowError, match="DRC count"):
        flow_run.route_violations('{"detailedroute__route__drc_errors": %s}' % count)


# FLOW FAILURES

def test_step_time_out_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="timed out"):
        flow_run.run_step(["sleep", "5"], tmp_path / "sleep.log", 0.2)


def test_failed_step_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="exited with 3"):
        flow_run.run_step(["sh", "-c", "exit 3"], tmp_path / "exit.log", 10)


def test_flow_that_cannot_run_exits_non_zero(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), SIGNOFF_DIR=str(tmp_path / "work"))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
    assert "slack" not in result.stdout
