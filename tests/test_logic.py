import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "logic"
SCRIPT = ROOT / "benches" / "logic.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASE / name).read_text()


# KNOWN COUNTS

def test_clean_runs_count_zero():
    assert logic.read_summary(case("sequencer_pass.log"), "failures") == 0
    assert logic.read_summary(case("reset_pass.log"), "unknowns") == 0


def test_misses_are_counted():
    assert logic.read_summary(case("sequencer_misses.log"), "failures") == 3
    assert logic.read_summary(case("reset_unknowns.log"), "unknowns") == 17


def test_figures_keep_rtl_and_gates_apart():
    missed = case("sequencer_misses.log")
    passed = case("sequencer_pass.log")
    clean = case("reset_pass.log")
    unknown = case("reset_unknowns.log")
    assert logic.figures(missed, passed, clean, unknown) == [
        "failures = 3", "failures = 0", "reset_unknowns = 0", "reset_unknowns = 17"]
    assert logic.figures(passed, missed, unknown, clean) == [
        "failures = 0", "failures = 3", "reset_unknowns = 17", "reset_unknowns = 0"]


def test_counts_are_not_crossed():
    with pytest.raises(logic.LogicError):
        logic.read_summary(case("reset_unknowns.log"), "failures")
    with pytest.raises(logic.LogicError):
        logic.read_summary(case("sequencer_misses.log"), "unknowns")
    with pytest.raises(logic.LogicError):
        logic.figures(case("reset_pass.log"), case("reset_pass.log"), case("reset_pass.log"),
                      case("reset_pass.log"))
    with pytest.raises(logic.LogicError):
        logic.figures(case("sequencer_pass.log"), case("sequencer_pass.log"), case("reset_pass.log"),
                      case("sequencer_pass.log"))


# BAD OUTPUT

def without_summary(text):
    return "\n".join(text.splitlines()[:-1]) + "\n"


@pytest.mark.parametrize(
    "text",
    [
        "",
        without_summary(case("sequencer_pass.log")),
        case("sequencer_cycle_limit.log"),
        case("sequencer_pass.log").replace("0 failures\n", "0 fail\n"),
        case("sequencer_pass.log").replace("summary: 32689 checks", "summary: 0 checks"),
        case("sequencer_misses.log").replace("3 failures", "2 failures"),
        case("sequencer_pass.log").replace("0 failures", "1 failures"),
        case("sequencer_pass.log") + "summary: 32689 checks, 0 failures\n",
        case("sequencer_pass.log") + "vvp: warning\n",
        "Segmentation fault\n" + case("sequencer_pass.log"),
    ],
)
def test_bad_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_summary(text, "failures")


def test_unknowns_must_match_their_lines():
    with pytest.raises(logic.LogicError):
        logic.read_summary(without_summary(case("reset_unknowns.log")), "unknowns")
    with pytest.raises(logic.LogicError):
        logic.read_summary(case("reset_unknowns.log").replace("17 unknowns", "16 unknowns"), "unknowns")


def test_unknown_line_must_give_peak():
    with pytest.raises(logic.LogicError):
        logic.read_summary(case("reset_unknowns.log").replace(" peak 0", ""), "unknowns")


# TOOL RUNS

def test_failed_tool_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "crash.log")


def test_hung_tool_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "hung.log", limit=1)


def test_missing_tools_fail(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "work"))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
    assert "failures =" not in done.stdout
    assert "not on PATH" in done.stderr
