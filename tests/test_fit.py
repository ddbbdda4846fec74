import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "fit"


# PARSERS

def test_static_lines_read_in_order():
    points = fit.read_static((CASES / "static.log").read_text())
    assert points[0] == (1.5, 1e-7, 0.000967034)
    assert points[3] == (2.1, 1e-6, 0.0160448)


def test_static_log_missing_a_point_fails():
    text = "\n".join((CASES / "static.log").read_text().splitlines()[:-2])
    with pytest.raises(fit.FitError):
        fit.read_static(text)


def test_garbled_number_fails():
    with pytest.raises(fit.FitError):
        fit.read_held("held 1.35 nan 0.7\nheld 2.3 4e-11 1.7\nlimit 8e-6\n")


def test_held_and_limit_read():
    held, limit = fit.read_held((CASES / "held.log").read_text())
    assert held == [(1.35, 2.66062e-11, 0.78183), (2.3, 4.50581e-11, 1.72729)]
    assert limit == 8.12722e-06


def test_held_log_without_limit_fails():
    with pytest.raises(fit.FitError):
        fit.read_held("held 1.35 2e-11 0.78\nheld 2.3 4e-11 1.72\n")


def test_loop_line_read():
    assert fit.read_loop("Doing analysis\nloop 3.6777E+06 59.2029\n") == (3.6777e6, 59.2029)


def test_droop_line_read_with_sign():
    assert fit.read_droop("droop -11.115 -18.825\n") == (-11.115, -18.825)


# STATIC FIT

def static_points(gain, offset, gm, limit):
    points = []
    for level in (1.5, 2.1):
        for current in (1e-7, 1e-6):
            drive = limit * math.atanh(current / limit)
            error = drive / gm + (1 - gain) * (level - fit.BASELINE) - offset
            points.append((level, current, error))
    return points


def test_static_fit_recovers_known_values():
    gain, offset, gm = fit.fit_static(static_points(0.998, 0.7e-3, 59e-6, 8e-6), 8e-6)
    assert gain == pytest.approx(0.998, abs=1e-9)
    assert offset == pytest.approx(0.7e-3, abs=1e-9)
    assert gm == pytest.approx(59e-6, rel=1e-6)


def test_static_fit_keeps_the_sign_of_a_negative_offset():
    _, offset, _ = fit.fit_static(static_points(1.0, -1.2e-3, 30e-6, 8e-6), 8e-6)
    assert offset == pytest.approx(-1.2e-3, abs=1e-9)


def test_static_current_beyond_limit_fails():
    with pytest.raises(fit.FitError):
        fit.fit_static(static_points(1.0, 0.0, 59e-6, 8e-6), 0.5e-6)


def test_static_points_that_fix_nothing_fail():
    same = [(1.5, 1e-7, 1e-3)] * 4
    with pytest.raises(fit.FitError):
        fit.fit_static(same, 8e-6)


# HELD STATE

def test_held_fit_known_values():
    leak, gleak, fgain, foffset = fit.fit_held([(1.35, 26e-12, 0.78), (2.3, 45e-12, 1.725)])
    assert gleak == pytest.approx(19e-12 / 0.95)
    assert leak == pytest.approx(26e-12 - gleak * 0.05)
    assert fgain == pytest.approx(0.945 / 0.95)
    assert foffset == pytest.approx(0.78 - fgain * 1.35)


def test_held_fit_does_not_depend_on_order():
    points = [(1.35, 26e-12, 0.78), (2.3, 45e-12, 1.725)]
    assert fit.fit_held(points) == pytest.approx(fit.fit_held(points[::-1]))


def test_follower_far_from_unity_fails():
    with pytest.raises(fit.FitError):
        fit.fit_held([(1.35, 1e-12, 0.78), (2.3, 1e-12, 0.80)])


def test_unstable_loop_gives_no_bandwidth():
    assert fit.fit_bandwidth(3.7e6, 59.0) == 3.7e6
    with pytest.raises(fit.FitError):
        fit.fit_bandwidth(3.7e6, -10.0)


# AGREEMENT

def test_agreement_is_the_largest_difference_in_either_order():
    transistors = [(50, 1.35, 0.6850), (1000, 2.30, 1.6262)]
    model = [(50, 1.35, 0.6853), (1000, 2.30, 1.6250)]
    assert fit.agreement_mv(transistors, model) == pytest.approx(1.2)
    assert fit.agreement_mv(model, transistors) == pytest.approx(1.2)
    flipped = [(50, 1.35, 0.6838), (1000, 2.30, 1.6265)]
    assert fit.agreement_mv(transistors, flipped) == pytest.approx(1.2)


def test_agreement_needs_the_same_amplitude_set():
    with pytest.raises(fit.FitError):
        fit.agreement_mv([(50, 1.35, 0.685)], [(100, 1.35, 0.685)])


def test_agreement_needs_the_same_input_peaks():
    with pytest.raises(fit.FitError):
        fit.agreement_mv([(50, 1.35, 0.685)], [(50, 1.36, 0.685)])


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.held_outputs(tmp_path / "capture_waves.txt")


def test_command_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDDL"):
        monkeypatch.delenv(name, raising=False)
    assert fit.main() == 1
