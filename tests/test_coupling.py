import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import coupling  # noqa: E402

CASES = ROOT / "tests" / "cases" / "coupling"


def run(capsys, *names):
    code = coupling.main([str(CASES / name) for name in names])
    return code, capsys.readouterr().out


def figure(output, cell):
    line = next(line for line in output.splitlines() if line.startswith(f"coupling.{cell}_in_ff = "))
    return float(line.split(" = ")[1])


# KNOWN SUMS
def test_core_sums_hold_and_fb_in_both_orders_and_nothing_else(capsys):
    # 0.12 + 0.30 fF to hold, 0.04 + 0.02 fF to fb; fb to hold, x and vss are left out
    code, output = run(capsys, "core_sum.spice")
    assert code == 0
    assert figure(output, "core") == pytest.approx(0.48, abs=1e-4)


def test_analog_has_hold_alone(capsys):
    code, output = run(capsys, "analog_sum.spice")
    assert code == 0
    assert figure(output, "analog") == pytest.approx(0.15, abs=1e-4)


@pytest.mark.parametrize("name", ["core_in_first.spice", "core_in_second.spice"])
def test_either_node_order(capsys, name):
    code, output = run(capsys, name)
    assert code == 0
    assert figure(output, "core") == pytest.approx(0.23, abs=1e-4)


def test_both_cells_are_printed(capsys):
    code, output = run(capsys, "core_sum.spice", "analog_sum.spice")
    assert code == 0
    assert figure(output, "core") == pytest.approx(0.48, abs=1e-4)
    assert figure(output, "analog") == pytest.approx(0.15, abs=1e-4)


# OVER THE LIMIT
@pytest.mark.parametrize("names", [["core_over.spice"], ["analog_sum.spice", "core_over.spice"]])
def test_over_limit_fails(capsys, names):
    code, output = run(capsys, *names)
    assert code == 1
    assert figure(output, "core") == pytest.approx(0.51, abs=1e-4)
    assert output.count("violation") == 1


# UNUSABLE INPUT
@pytest.mark.parametrize("name", ["missing.spice", "core_garbled.spice", "core_bad_value.spice", "core_no_fb.spice",
                                  "core_no_capacitors.spice", "other_cell.spice"])
def test_unusable_netlist_fails(capsys, name):
    code, output = run(capsys, "analog_sum.spice", name)
    assert code == 2
    assert output == ""
