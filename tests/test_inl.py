import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import inl  # noqa: E402

CASE = ROOT / "tests" / "cases" / "linearity"
POST = ROOT / "benches" / "linearity_post.py"

# four equally spaced inputs and residuals orthogonal to both the offset and the slope
INPUTS = [1.4, 1.6, 1.8, 2.0]
RESIDUALS_MV = [1.5, -2.5, 0.5, 0.5]


def on_line(gain, offset, residuals_mv, inputs=INPUTS):
    return [gain * x + offset + r / 1000.0 for x, r in zip(inputs, residuals_mv)]


# LINE FIT

def test_fit_recovers_gain_and_offset():
    gain, offset = inl.fit_line(INPUTS, on_line(0.5, 0.6, RESIDUALS_MV))
    assert gain == pytest.approx(0.5, abs=1e-12)
    assert offset == pytest.approx(0.6, abs=1e-12)


def test_inl_is_referred_to_the_input():
    # 2.5 mV at OUT with a gain of 0.5 is 5 mV at the input
    assert inl.inl_mv(INPUTS, on_line(0.5, 0.6, RESIDUALS_MV)) == pytest.approx(5.0, abs=1e-9)


def test_inl_of_a_straight_line_is_zero():
    assert inl.inl_mv(INPUTS, on_line(0.99, -0.66, [0, 0, 0, 0])) == pytest.approx(0.0, abs=1e-9)


def test_worst_residual_in_either_sign_and_order():
    flipped = [-r for r in RESIDUALS_MV]
    assert inl.inl_mv(INPUTS, on_line(1.0, 0.0, flipped)) == pytest.approx(2.5, abs=1e-9)

    reversed_inputs = INPUTS[::-1]
    reversed_outputs = on_line(1.0, 0.0, RESIDUALS_MV[::-1], reversed_inputs)
    assert inl.inl_mv(reversed_inputs, reversed_outputs) == pytest.approx(2.5, abs=1e-9)


def test_inl_of_a_bowed_curve():
    # y = x + 0.1 (x - 1.7)^2 at 1.4, 1.6, 1.8 and 2.0 V. The bow is 9, 1, 1 and 9 mV; it is
    # symmetric about 1.7 V, so the line keeps gain 1 and takes the bow's mean of 5 mV, and the
    # residuals are +4, -4, -4 and +4 mV.
    outputs = [x + 0.1 * (x - 1.7) ** 2 for x in INPUTS]
    gain, offset = inl.fit_line(INPUTS, outputs)
    assert gain == pytest.approx(1.0, abs=1e-9)
    assert offset == pytest.approx(0.005, abs=1e-9)
    assert inl.inl_mv(INPUTS, outputs) == pytest.approx(4.0, abs=1e-6)


def test_inl_of_a_bowed_curve_at_half_gain():
    # The same bow at half the gain is 2 mV at the output and 4 mV referred to the input.
    outputs = [0.5 * x + 0.05 * (x - 1.7) ** 2 for x in INPUTS]
    assert inl.fit_line(INPUTS, outputs)[0] == pytest.approx(0.5, abs=1e-9)
    assert inl.inl_mv(INPUTS, outputs) == pytest.approx(4.0, abs=1e-6)


def test_inl_of_a_kinked_curve():
    # Gain 1 up to 1.7 V and 0.9 above: 1.4, 1.6, 1.79 and 1.97 V. By hand, sxx = 0.2 and
    # sxy = 0.19, so the gain is 0.95 and the offset 1.69 - 0.95 * 1.7 = 0.075 V; the line gives
    # 1.405, 1.595, 1.785 and 1.975 V, residuals of -5, +5, +5 and -5 mV, 5 / 0.95 mV at the input.
    outputs = [1.4, 1.6, 1.79, 1.97]
    gain, offset = inl.fit_line(INPUTS, outputs)
    assert gain == pytest.approx(0.95, abs=1e-9)
    assert offset == pytest.approx(0.075, abs=1e-9)
    assert inl.inl_mv(INPUTS, outputs) == pytest.approx(5.0 / 0.95, abs=1e-6)
    assert inl.inl_mv(INPUTS[::-1], outputs[::-1]) == pytest.approx(5.0 / 0.95, abs=1e-6)


def test_error_keeps_its_sign():
    line = (0.5, 0.6)
    assert inl.error_mv(line, 1.32, 0.5 * 1.32 + 0.6 + 0.0004) == pytest.approx(0.8, abs=1e-9)
    assert inl.error_mv(line, 1.32, 0.5 * 1.32 + 0.6 - 0.0004) == pytest.approx(-0.8, abs=1e-9)


@pytest.mark.parametrize(
    "inputs, outputs",
    [
        ([], []),
        ([1.4, 1.6], [0.7, 0.8]),
        ([1.4, 1.6, 1.8], [0.7, 0.8]),
        ([1.4, 1.6, 1.8], [0.7, math.nan, 0.9]),
        ([1.4, 1.6, 1.8], [0.7, "0.8", 0.9]),
        ([1.5, 1.5, 1.5], [0.7, 0.8, 0.9]),
        ([1.4, 1.6, 1.8], [0.9, 0.8, 0.7]),
    ],
)
def test_fit_rejects_bad_input(inputs, outputs):
    with pytest.raises(inl.InlError):
        inl.fit_line(inputs, outputs)


# RUN FILES

def test_schedule_needs_capture_lines():
    with pytest.raises(inl.InlError):
        inl.read_schedule("Circuit: * linearity\nNote: Simulation executed\n")


@pytest.mark.parametrize("line", [
    "capture 20 1.6 abc",
    "capture  1.6 3.8",
    "capture 20 1.6",
    "capture 20 1.6 3.8 9.9",
    "capture nan 1.6 3.8",
    "capture -20 1.6 3.8",
    "capture 20 3.8 1.6",
])
def test_schedule_rejects_garbled_line(line):
    with pytest.raises(inl.InlError):
        inl.read_schedule(f"capture 50 7.1 9.3\n{line}\n")


def test_schedule_reads_in_units():
    assert inl.read_schedule("Note: start\ncapture 200 12.6 14.8\ncapture_error = 1\n") == [
        (200.0, pytest.approx(12.6e-6), pytest.approx(14.8e-6))]


def test_waves_need_every_column(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(in) v(out)\n 0 1.3 0.6\n 1e-6 1.3 0.6\n")
    with pytest.raises(inl.InlError):
        inl.read_waves(path, ["v(in)", "v(out)", "v(xdut.hold)"])


def test_waves_reject_text_in_data(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(in)\n 0 1.3\n 1e-6 nope\n")
    with pytest.raises(inl.InlError):
        inl.read_waves(path, ["v(in)"])


def test_capture_rise_must_match_schedule():
    waves = inl.read_waves(CASE / "linearity_waves.txt", ["v(in)", "v(out)"])
    with pytest.raises(inl.InlError):
        inl.captures([(100.0, 12.6e-6, 14.8e-6)], waves, "v(in)", ["v(out)"])


def test_capture_sample_past_the_run():
    waves = inl.read_waves(CASE / "linearity_waves.txt", ["v(in)", "v(out)"])
    with pytest.raises(inl.InlError):
        inl.captures([(1000.0, 23.6e-6, 30.0e-6)], waves, "v(in)", ["v(out)"])


# POST SCRIPT

def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=env, cwd=ROOT, capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def test_post_on_known_case():
    result = run_post(CASE)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(
        {"inl_mv": 2.0, "small_error_mv": 0.8, "inl_hold_mv": 0.5}, abs=1e-3)


def test_post_fails_without_waves(tmp_path):
    shutil.copy(CASE / "run.log", tmp_path / "run.log")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_post_fails_on_truncated_run(tmp_path):
    shutil.copy(CASE / "run.log", tmp_path / "run.log")
    lines = (CASE / "linearity_waves.txt").read_text().splitlines()
    (tmp_path / "linearity_waves.txt").write_text("\n".join(lines[:12]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def post_case(tmp_path, log="run.log", waves="linearity_waves.txt"):
    shutil.copy(CASE / log, tmp_path / "run.log")
    shutil.copy(CASE / waves, tmp_path / "linearity_waves.txt")
    return run_post(tmp_path)


@pytest.mark.parametrize("log, waves, message", [
    ("run_missing_amplitude.log", "linearity_waves.txt", "garbled capture line"),
    ("run_garbled.log", "linearity_waves.txt", "garbled capture line"),
    ("run_no_full_scale.log", "linearity_waves.txt", "no 1000 mV capture"),
    ("run.log", "linearity_waves_garbled.txt", "line 13 has 3 fields"),
])
def test_post_fails_on_bad_case(tmp_path, log, waves, message):
    result = post_case(tmp_path, log, waves)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures(result.stdout) == {}


def test_figures_reject_a_doubled_amplitude():
    points = [(a, 1.3 + a / 1000.0, {"out": 0.6 + a / 1000.0, "hold": 1.3 + a / 1000.0})
              for a in [20.0, 50.0, 200.0, 200.0, 1000.0]]
    with pytest.raises(inl.InlError, match="captured twice"):
        inl.linearity_figures(points, "out", "hold")
    points[3] = (600.0, 1.9, {"out": 1.2, "hold": 1.9})
    assert inl.linearity_figures(points, "out", "hold")["inl_mv"] == pytest.approx(0.0, abs=1e-9)


def test_post_fails_without_small_pulse(tmp_path):
    log = (CASE / "run.log").read_text().replace("capture 20 1.6 3.8\n", "")
    (tmp_path / "run.log").write_text(log)
    shutil.copy(CASE / "linearity_waves.txt", tmp_path / "linearity_waves.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == {}
