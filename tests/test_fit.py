import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "fit"
CELLS = (CASES / "cells.spice").read_text()


# LOG PARSERS

def test_static_lines_read_in_order():
    points = fit.read_static((CASES / "static.log").read_text())
    assert points == [(1.5, 0.00450354), (1.8, 0.00442746), (2.1, 0.0043607)]


def test_static_log_missing_a_level_fails():
    text = "\n".join((CASES / "static.log").read_text().splitlines()[:-1])
    with pytest.raises(fit.FitError):
        fit.read_static(text)


def test_garbled_static_line_fails():
    text = (CASES / "static.log").read_text().replace("static 1.8 0.00442746", "static 1.8 0.0044z746")
    with pytest.raises(fit.FitError):
        fit.read_static(text)


def test_held_and_limit_read():
    held, limit = fit.read_held((CASES / "held.log").read_text())
    assert held == [(1.35, 2.66062e-11, 0.78183), (2.3, 4.50581e-11, 1.72729)]
    assert limit == 8.12722e-06


def test_held_with_nan_fails():
    with pytest.raises(fit.FitError):
        fit.read_held("held 1.35 nan 0.7\nheld 2.3 4e-11 1.7\nlimit 8e-6\n")


def test_held_log_without_limit_fails():
    with pytest.raises(fit.FitError):
        fit.read_held("held 1.35 2e-11 0.78\nheld 2.3 4e-11 1.72\n")


def test_capacitance_read():
    assert fit.read_capacitance((CASES / "capacitance.log").read_text()) == (2.13635e-12, 1.25671e-13)


@pytest.mark.parametrize("log", ["", "capacitance 2.1e-12\n", "capacitance 2.1e-12 x\n",
                                 "capacitance -2.1e-12 1.25e-13\n",
                                 "capacitance 2.1e-12 1.25e-13\ncapacitance 2.1e-12 1.25e-13\n"])
def test_missing_or_garbled_capacitance_fails(log):
    with pytest.raises(fit.FitError):
        fit.read_capacitance(log)


def test_droop_line_read_with_sign():
    assert fit.read_droop("droop -11.115 -18.825\n") == (-11.115, -18.825)


def test_droop_without_line_fails():
    with pytest.raises(fit.FitError):
        fit.read_droop("Doing analysis\n")


def test_response_read():
    response = fit.read_response(CASES / "gain_ac.txt")
    assert len(response) == 4
    assert response[0] == (1e4, complex(5.8355044096e-05, -4.9779093833e-08))
    assert response[3] == (1e8, complex(1e-6, -5e-6))


def test_response_without_a_column_fails(tmp_path):
    path = tmp_path / "gain_ac.txt"
    path.write_text(" frequency gain_re\n 1e4 5e-5\n 1e5 5e-5\n")
    with pytest.raises(fit.FitError):
        fit.read_response(path)


def test_response_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "gain_ac.txt"
    lines = (CASES / "gain_ac.txt").read_text().splitlines()
    lines[2] = lines[2].replace("5.79", "5.7.9")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError):
        fit.read_response(path)


def test_missing_response_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_response(tmp_path / "gain_ac.txt")


# NETLIST READERS

def test_coupling_sums_both_node_orders():
    assert fit.coupling(CELLS, "core", "in", ["hold"]) == pytest.approx(5e-15)
    assert fit.coupling(CELLS, "core", "hold", ["in"]) == pytest.approx(5e-15)


def test_coupling_to_two_nets():
    assert fit.coupling(CELLS, "core", "in", ["hold", "fb"]) == pytest.approx(6.5e-15)


def test_coupling_reads_the_named_cell_only():
    assert fit.coupling(CELLS, "analog", "in", ["hold"]) == pytest.approx(7.48e-15)


def test_coupling_to_a_missing_net_fails():
    with pytest.raises(fit.FitError):
        fit.coupling(CELLS, "core", "in", ["strap"])


def test_coupling_in_a_missing_cell_fails():
    with pytest.raises(fit.FitError):
        fit.coupling(CELLS, "top", "in", ["hold"])


def test_wiring_of_joined_nets_leaves_out_the_capacitor_between_them():
    assert fit.wiring(CELLS, "core", ["hold", "fb"]) == pytest.approx(76.5e-15)
    assert fit.wiring(CELLS, "core", ["hold"]) == pytest.approx(73e-15)


def test_array_units_in_both_pin_orders_without_dummies():
    assert fit.array_units(CELLS, "core", ["hold", "fb"]) == [(pytest.approx(9.1e-6), pytest.approx(9.1e-6))] * 2


def test_array_on_a_net_without_units_fails():
    with pytest.raises(fit.FitError):
        fit.array_units(CELLS, "core", ["out"])


def test_garbled_capacitor_value_fails():
    with pytest.raises(fit.FitError):
        fit.coupling(CELLS.replace("C1 in hold 2f", "C1 in hold 2x"), "core", "in", ["hold"])


def test_cell_without_ends_fails():
    with pytest.raises(fit.FitError):
        fit.coupling(CELLS.replace(".ends analog", ""), "analog", "in", ["hold"])


@pytest.mark.parametrize("text, value", [("2f", 2e-15), ("3e-15", 3e-15), ("0.014p", 14e-15), ("10meg", 1e7),
                                         ("9.1u", 9.1e-6), ("1.5F", 1.5e-15)])
def test_spice_numbers(text, value):
    assert fit.spice_number(text, "test") == pytest.approx(value)


# GAIN AND POLE

def two_poles(gm, pole):
    """A response of two equal poles, whose phase falls by 45 degrees at tan(22.5 deg) of the pole."""
    frequencies = [10 ** (4 + k / 40) for k in range(200)]
    return [(f, gm / (1 + 1j * f / pole) ** 2) for f in frequencies]


def test_two_pole_response_gives_its_own_45_degree_point():
    gm, fbw = fit.fit_response(two_poles(55e-6, 20e6))
    assert gm == pytest.approx(55e-6, rel=1e-4)
    assert fbw == pytest.approx(20e6 * math.tan(math.radians(22.5)), rel=2e-3)


def test_response_that_never_turns_is_refused():
    flat = [(10 ** (4 + k / 10), complex(55e-6, -1e-9)) for k in range(30)]
    with pytest.raises(fit.FitError):
        fit.fit_response(flat)


def test_inverted_response_is_refused():
    inverted = [(f, -value) for f, value in two_poles(55e-6, 20e6)]
    with pytest.raises(fit.FitError):
        fit.fit_response(inverted)


def test_response_already_turned_at_the_first_point_is_refused():
    turned = [(f, 55e-6 * cmath.exp(-1j * math.radians(50))) for f in (1e4, 1e5, 1e6)]
    with pytest.raises(fit.FitError):
        fit.fit_response(turned)


# STATIC TRANSFER

def bowed(bow):
    """Static points whose error bows over the three levels and has no slope."""
    lag = fit.drive_of(0.3e-6, 8e-6) / 58e-6
    return [(level, lag + bow * (level - 1.8) ** 2) for level in (1.5, 1.8, 2.1)]


def test_bow_leaves_its_known_misfit():
    # A symmetric bow b * (x - 1.8)^2 over 1.5, 1.8 and 2.1 fits a flat line at 0.06 b, and leaves
    # 0.06 b at the middle level.
    gain, offset, misfit = fit.fit_static(bowed(0.004), 58e-6, 0.3e-6, 8e-6)
    assert gain == pytest.approx(1.0, abs=1e-9)
    assert offset == pytest.approx(-0.24e-3, abs=1e-9)
    assert misfit == pytest.approx(0.24e-3, abs=1e-9)


def test_strong_bow_is_refused():
    with pytest.raises(fit.FitError):
        fit.fit_static(bowed(0.01), 58e-6, 0.3e-6, 8e-6)


def test_step_in_the_static_transfer_is_refused():
    lag = fit.drive_of(0.3e-6, 8e-6) / 58e-6
    points = [(1.5, lag), (1.8, lag), (2.1, lag + 1e-3)]
    with pytest.raises(fit.FitError):
        fit.fit_static(points, 58e-6, 0.3e-6, 8e-6)


def test_falling_error_is_a_gain_above_one():
    lag = fit.drive_of(0.3e-6, 8e-6) / 58e-6
    points = [(1.5, lag - 0.2e-3), (1.8, lag - 0.5e-3), (2.1, lag - 0.8e-3)]
    gain, offset, misfit = fit.fit_static(points, 58e-6, 0.3e-6, 8e-6)
    assert gain == pytest.approx(1.001, abs=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert misfit == pytest.approx(0.0, abs=1e-9)


def test_charging_current_beyond_the_limit_fails():
    with pytest.raises(fit.FitError):
        fit.fit_static(bowed(0.0), 58e-6, 9e-6, 8e-6)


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


# HOLD CAPACITANCE

@pytest.mark.parametrize("measured, drawn", [(2.1e-12, 2.0e-12), (1.9e-12, 2.0e-12), (2.19e-12, 2.0e-12)])
def test_chold_within_ten_percent_passes(measured, drawn):
    assert fit.check_chold(measured, drawn) == measured


@pytest.mark.parametrize("measured, drawn", [(2.57e-12, 2.1e-12), (2.1e-12, 2.57e-12), (1.0e-12, 2.0e-12)])
def test_chold_off_the_drawn_array_fails_in_either_direction(measured, drawn):
    with pytest.raises(fit.FitError):
        fit.check_chold(measured, drawn)


# STEERING CHARGE

WIDTHS = [0.01, 0.02, 0.04]


def step_probes(small_per_fc):
    # The large pulse's move is 1 mV for each fC at every width; the small pulse's falls as 1/width.
    return [(width, (small_per_fc * 0.04 / width * -1e-3, -1e-3)) for width in WIDTHS]


def test_steering_width_between_probes():
    # 2 fC gives the large move at every width; the small move needs 0.15 mV a fC, which lies
    # halfway (in log width) between 0.02 and 0.04 V.
    charge, width = fit.fit_steering((-0.3e-3, -2e-3), (0.0, 0.0), step_probes(0.1), 1e-15)
    assert charge == pytest.approx(2e-15)
    assert width == pytest.approx(math.sqrt(0.02 * 0.04))


def test_steering_subtracts_the_model_without_charge():
    charge, width = fit.fit_steering((-0.5e-3, -3e-3), (-0.2e-3, -1e-3),
                                     [(w, (s - 0.2e-3, b - 1e-3)) for w, (s, b) in step_probes(0.1)], 1e-15)
    assert charge == pytest.approx(2e-15)
    assert width == pytest.approx(math.sqrt(0.02 * 0.04))


def test_steering_skips_widths_that_the_large_pulse_has_crossed():
    probes = [(0.005, (-1e-3, 0.0))] + step_probes(0.1)
    charge, width = fit.fit_steering((-0.3e-3, -2e-3), (0.0, 0.0), probes, 1e-15)
    assert width == pytest.approx(math.sqrt(0.02 * 0.04))


def test_steering_that_no_width_reaches_is_refused():
    with pytest.raises(fit.FitError):
        fit.fit_steering((-0.01e-3, -2e-3), (0.0, 0.0), step_probes(0.1), 1e-15)


def test_hold_rising_on_the_large_pulse_is_refused():
    with pytest.raises(fit.FitError):
        fit.fit_steering((-0.3e-3, +0.5e-3), (0.0, 0.0), step_probes(0.1), 1e-15)


# CAPTURES

def test_schedule_reads_two_and_a_half_us_after_each_peak():
    timing = fit.schedule([(50, 1.0), (500, 0.5)])
    assert timing[0] == (50, pytest.approx(1.6e-6), pytest.approx(5.1e-6))
    assert timing[1] == (500, pytest.approx(7.1e-6), pytest.approx(10.1e-6))


def test_agreement_set_holds_the_short_peaking_pulse_last():
    train = fit.pulses()
    assert train[-1] == (500, 0.5)
    assert [a for a, p in train if p == 1.0] == [50, 100, 200, 400, 500, 600, 800, 1000]


def test_deck_closes_reset_after_each_read(tmp_path):
    deck = fit.pulse_deck(tmp_path, "two", [], [(50, 1.0), (1000, 1.0)], [], ["v(in)"]).read_text()
    assert "0.050000 * shaped(time, 1.600u, 1u)" in deck
    assert "1.000000 * shaped(time, 7.100u, 1u)" in deck
    # reset closes 0.1 us after the 5.1 us read and opens 0.5 us later, before the next pulse
    assert "5.200u 0 5.201u {vddl} 5.700u {vddl} 5.701u 0" in deck
    assert "10.700u 0 10.701u {vddl}" in deck


def ramp_waves(peak_time, hold_step):
    """IN peaks at peak_time; hold falls by hold_step between 0.1 and 0.5 us after it."""
    times = [k * 10e-9 for k in range(1000)]
    inputs = [1.3 + 0.05 * max(0.0, 1 - abs(t - peak_time) / 1e-6) for t in times]
    holds = [1.35 - hold_step * min(1.0, max(0.0, (t - peak_time - 0.1e-6) / 0.4e-6)) for t in times]
    return {"time": times, "v(in)": inputs, "v(hold)": holds}


def test_hold_move_between_the_steering_times():
    waves = ramp_waves(2.6e-6, 0.4e-3)
    (move,) = fit.hold_moves(waves, [(50, 1.0)], "v(in)", "v(hold)", [50])
    assert move == pytest.approx(-0.4e-3, abs=1e-9)


def test_hold_move_of_a_missing_amplitude_fails():
    with pytest.raises(fit.FitError):
        fit.hold_moves(ramp_waves(2.6e-6, 0.4e-3), [(50, 1.0)], "v(in)", "v(hold)", [1000])


# AGREEMENT

def test_agreement_is_the_largest_difference_in_either_order():
    transistors = [(50, 1.35, 1.3506, 0.6850), (1000, 2.30, 2.2960, 1.6262)]
    model = [(50, 1.35, 1.3503, 0.6853), (1000, 2.30, 2.2950, 1.6250)]
    assert fit.agreement_mv(transistors, model) == pytest.approx(1.2)
    assert fit.agreement_mv(model, transistors) == pytest.approx(1.2)
    flipped = [(50, 1.35, 1.3506, 0.6838), (1000, 2.30, 2.2960, 1.6265)]
    assert fit.agreement_mv(transistors, flipped) == pytest.approx(1.2)


def test_agreement_needs_the_same_amplitude_set():
    with pytest.raises(fit.FitError):
        fit.agreement_mv([(50, 1.35, 1.35, 0.685)], [(100, 1.35, 1.35, 0.685)])


def test_agreement_needs_the_same_input_peaks():
    with pytest.raises(fit.FitError):
        fit.agreement_mv([(50, 1.35, 1.35, 0.685)], [(50, 1.36, 1.35, 0.685)])


def test_short_peaking_shift_is_the_second_500_mv_hold_minus_the_first():
    points = [(50, 1.35, 1.3506, 0.68), (500, 1.8, 1.7980, 1.13), (500, 1.8, 1.7969, 1.129)]
    assert fit.short_shift_mv(points) == pytest.approx(-1.1)


def test_short_peaking_shift_without_its_pair_fails():
    with pytest.raises(fit.FitError):
        fit.short_shift_mv([(50, 1.35, 1.3506, 0.68), (500, 1.8, 1.7980, 1.13)])


def test_command_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDDL"):
        monkeypatch.delenv(name, raising=False)
    assert fit.main() == 1


def test_steering_takes_the_closest_width_within_its_misfit():
    # No width crosses: the widest probe leaves the small move 5 uV beyond the transistors'.
    charge, width = fit.fit_steering((-0.195e-3, -2e-3), (0.0, 0.0), step_probes(0.1), 1e-15)
    assert charge == pytest.approx(2e-15)
    assert width == pytest.approx(0.04)


def test_steering_closest_width_beyond_its_misfit_is_refused():
    with pytest.raises(fit.FitError, match="no width"):
        fit.fit_steering((-0.14e-3, -2e-3), (0.0, 0.0), step_probes(0.1), 1e-15)


# PEAK FLAG

def flag_waves(fall_after_peak):
    # One 50 mV pulse from 1.6 us, peaking at 2.6 us; the flag rises at 1.8 us and falls
    # fall_after_peak after the input peak, sampled every 10 ns.
    times = [k * 10e-9 for k in range(600)]
    inputs = [1.3 + 0.05 * math.exp(-((t - 2.6e-6) / 0.5e-6) ** 2) for t in times]
    flag = [1.2 if 1.8e-6 <= t < 2.6e-6 + fall_after_peak else 0.0 for t in times]
    return {"time": times, "v(in)": inputs, "v(pf)": flag}


@pytest.mark.parametrize("after", [40e-9, 300e-9, -50e-9])
def test_flag_fall_measured_from_the_input_peak(after):
    falls = fit.flag_falls(flag_waves(after), [(50, 1.0)], "v(in)", "v(pf)", 0.6, [50])
    assert falls[0] == pytest.approx(after, abs=11e-9)


def test_flag_that_never_rises_fails():
    waves = flag_waves(40e-9)
    waves["v(pf)"] = [0.0] * len(waves["time"])
    with pytest.raises(fit.FitError, match="never rises"):
        fit.flag_falls(waves, [(50, 1.0)], "v(in)", "v(pf)", 0.6, [50])


def test_flag_that_never_falls_fails():
    waves = flag_waves(40e-9)
    waves["v(pf)"] = [1.2 if t >= 1.8e-6 else 0.0 for t in waves["time"]]
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.flag_falls(waves, [(50, 1.0)], "v(in)", "v(pf)", 0.6, [50])


@pytest.mark.parametrize("text", ["", "flag threshold 4.5e-08\nflag threshold 4.5e-08\n", "flag threshold 2.0\n",
                                  "flag threshold soon\n", "flag threshold -4.5e-08\n"])
def test_missing_or_implausible_flag_threshold_fails(text):
    with pytest.raises(fit.FitError):
        fit.read_flag(text)


def test_flag_threshold_read():
    assert fit.read_flag("Doing analysis\nflag threshold 4.512e-08\n") == pytest.approx(45.12e-9)
