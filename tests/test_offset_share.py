import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import offset_share  # noqa: E402

CELLS = ROOT / "tests" / "cases" / "offset_share_cells.spice"


def device_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("xm")}


def test_only_kept_devices_draw_mismatch():
    text = offset_share.quiet_netlist([CELLS], ["bias:xmd", "follower:xms2"])
    lines = device_lines(text)
    assert "mm_ok" not in lines["xmd"]
    assert "mm_ok" not in lines["xms2"]
    for name in ["xmsw", "xmf", "xms1", "xmi_n", "xmp_q"]:
        assert lines[name].endswith(" mm_ok=0"), name
    assert "mm_ok" not in text.split("xiso")[1].splitlines()[0]


def test_same_instance_name_in_another_cell_is_quieted():
    text = offset_share.quiet_netlist([CELLS], ["follower:xmf"])
    assert device_lines(text)["xmd"].endswith(" mm_ok=0")
    assert "mm_ok" not in device_lines(text)["xmf"]


def test_unknown_instance_fails():
    with pytest.raises(ValueError):
        offset_share.quiet_netlist([CELLS], ["bias:xmd", "follower:xms3"])


def test_sigma_known_answer():
    assert offset_share.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944, abs=1e-6)
    assert offset_share.sigma([4.0, 1.0, 3.0, 2.0]) == pytest.approx(1.2909944, abs=1e-6)
    assert offset_share.sigma([-670.0, -668.0]) == pytest.approx(1.4142136, abs=1e-6)


def test_sigma_needs_two_samples():
    with pytest.raises(ValueError):
        offset_share.sigma([-668.0])
    with pytest.raises(ValueError):
        offset_share.sigma([])
