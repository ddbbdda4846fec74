import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402
import rules  # noqa: E402


def write(tmp_path, shapes, name="case"):
    """One top cell of (layer, x0, y0, x1, y1) rectangles, in the order given."""
    cell = gdstk.Cell(name)
    for layer, *corners in shapes:
        kit.rect(cell, layer, *corners)
    path = tmp_path / f"{name}.gds"
    kit.write(cell, path)
    return path


def n_plus(x, y):
    return [(kit.ACTIV, x, y, x + 1, y + 1), (kit.NSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def tie(x, y, contacted=True):
    shapes = [(kit.ACTIV, x, y, x + 1, y + 1), (kit.PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]
    if contacted:
        shapes += [(kit.CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58), (kit.METAL1, x + 0.3, y + 0.3, x + 0.7, y + 0.7)]
    return shapes


def run(path, capsys, top="case"):
    code = rules.main([str(path), top])
    return code, capsys.readouterr().out


def figure(output, name):
    line = next(line for line in output.splitlines() if line.startswith(f"rules.{name} = "))
    return line.split(" = ")[1]


# LU.B
@pytest.mark.parametrize("gap, code", [(19.9, 0), (20.1, 1)])
def test_n_plus_within_reach_of_a_tie(tmp_path, capsys, gap, code):
    # the far edge of the N+ square lies gap um from the tie
    result, output = run(write(tmp_path, tie(0, 0) + n_plus(gap, 0)), capsys)
    assert result == code
    assert float(figure(output, "lu_b_worst_um")) == pytest.approx(gap, abs=0.01)
    assert ("violation LU.b" in output) == bool(code)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_n_plus_is_picked_in_either_order(tmp_path, capsys, order):
    shapes = [tie(0, 0), n_plus(5, 0), n_plus(0, 14), tie(40, 0)]
    result, output = run(write(tmp_path, sum(shapes[::order], [])), capsys)
    assert result == 0
    assert float(figure(output, "lu_b_worst_um")) == pytest.approx(14.0, abs=0.01)


def test_tie_without_contact_and_n_plus_in_a_well(tmp_path, capsys):
    shapes = tie(0, 0, contacted=False) + n_plus(3, 0) + [(kit.ACTIV, 40, 0, 41, 1), (kit.NWELL, 39, -1, 42, 2)]
    result, output = run(write(tmp_path, shapes), capsys)
    assert result == 1
    assert figure(output, "lu_b_worst_um") == "inf"
    assert output.count("violation") == 1


# WIDE-METAL SPACING
# A wide line and a narrow neighbour with the given space, both run um long.
def pair(layer, width, space, run_length, y=0.0):
    return [(layer, 0, y, run_length, y + width), (layer, 0, y + width + space, run_length, y + width + space + 0.2)]


CASES = [
    ("m1_e_margin_um", kit.METAL1, 0.5, 0.22, 2.0),
    ("m1_f_margin_um", kit.METAL1, 10.5, 0.6, 12.0),
    ("mn_e_margin_um", kit.METAL3, 0.5, 0.24, 2.0),
    ("mn_f_margin_um", kit.METAL5, 10.5, 0.6, 12.0),
    ("tm2_br_margin_um", kit.TOPMETAL2, 6.0, 5.0, 60.0),
]


@pytest.mark.parametrize("name, layer, width, space, run_length", CASES)
@pytest.mark.parametrize("shift", [0.0, -0.01])
def test_wide_line_space(tmp_path, capsys, name, layer, width, space, run_length, shift):
    result, output = run(write(tmp_path, pair(layer, width, space + shift, run_length)), capsys)
    assert float(figure(output, name)) == pytest.approx(shift, abs=1e-6)
    assert result == (1 if shift else 0)


def test_narrow_line_or_short_run_is_not_judged(tmp_path, capsys):
    shapes = pair(kit.METAL1, 0.3, 0.18, 2.0) + pair(kit.METAL1, 0.5, 0.18, 1.0, y=5)
    result, output = run(write(tmp_path, shapes), capsys)
    assert result == 0
    assert figure(output, "m1_e_margin_um").startswith("none")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_space_is_picked_in_either_order(tmp_path, capsys, order):
    shapes = [pair(kit.METAL2, 0.5, 0.30, 2.0), pair(kit.METAL2, 0.5, 0.26, 2.0, y=5), pair(kit.METAL2, 0.5, 0.40, 2.0, y=10)]
    result, output = run(write(tmp_path, sum(shapes[::order], [])), capsys)
    assert result == 0
    assert float(figure(output, "mn_e_margin_um")) == pytest.approx(0.02, abs=1e-6)


# UNUSABLE INPUT
def test_missing_garbled_or_empty_input_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 8)
    empty = write(tmp_path, [], name="empty")
    assert rules.main([str(tmp_path / "missing.gds"), "case"]) != 0
    assert rules.main([str(garbled), "case"]) != 0
    assert rules.main([str(write(tmp_path, tie(0, 0))), "other"]) != 0
    assert rules.main([str(empty), "empty"]) != 0
    assert capsys.readouterr().out == ""
