import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import records  # noqa: E402


def test_noise_read_from_its_line():
    assert records.read_noise("Doing analysis\nonoise_hold 6.97105E-05\n") == pytest.approx(69.7105e-6)


@pytest.mark.parametrize("log", ["", "onoise_hold 7e-05\nonoise_hold 7e-05\n", "onoise_hold nan\n",
                                 "onoise_hold 2.5\n", "onoise_hold -7e-05\n"])
def test_missing_or_implausible_noise_fails(log):
    with pytest.raises(fit.FitError):
        records.read_noise(log)


def test_spectrum_counts_known_bins():
    counts = records.spectrum_counts([150.01, 150.03, 150.05, 400.005], 0.02)
    assert sum(count for _, count in counts) == 4
    centres = dict((round(centre, 2), count) for centre, count in counts)
    assert centres[150.01] == 1 and centres[150.03] == 1 and centres[150.05] == 1
    assert centres[400.01] == 1


def test_spectrum_without_events_fails():
    with pytest.raises(fit.FitError):
        records.spectrum_counts([], 0.02)


def test_sweep_error_is_hold_minus_peak_in_mv():
    rows = records.sweep_rows([(100.0, 1.4, 1.3985, 0.73)])
    assert rows[0][4] == pytest.approx(-1.5)


def test_pulse_deck_schedule(tmp_path):
    deck, schedule = records.pulse_deck(tmp_path, [50.0, 1000.0], "two", tmp_path)
    assert schedule[0] == (50.0, pytest.approx(1.6e-6), pytest.approx(5.1e-6))
    assert schedule[1] == (1000.0, pytest.approx(7.1e-6), pytest.approx(10.6e-6))
    text = deck.read_text()
    assert "0.050000 * shaped(time, 1.600u, 1u)" in text
    assert "1.000000 * shaped(time, 7.100u, 1u)" in text
    assert "ndut in hold out vbase rst_in 0 chg peakhold_fit" in text
    assert f".include {tmp_path / 'model_params.sp'}" in text


def test_records_without_the_model_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["records.py", "--fit", str(tmp_path / "no_run"), "--out",
                                      str(tmp_path / "out"), "--work", str(tmp_path / "work"), "spectrum"])
    assert records.main() == 1
    assert "header.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
