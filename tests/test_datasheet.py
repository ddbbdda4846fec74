import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402


def demo_config():
    return datasheet.read_config(CASES / "signoff" / "demo.toml", root=CASES)


def demo_rows(run):
    pending = datasheet.read_pending(CASES / "signoff" / "pending")
    return {row["key"]: row for row in datasheet.config_rows(demo_config(), run, pending)}


def make_run(tmp_path, values="values.csv"):
    """A run folder with the demo values and one cell netlist for each bench."""
    run = tmp_path / "demo"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, run / "spec" / "values.csv")
    for bench in ["capture", "loop", "droop", "offset"]:
        folder = run / "spec" / bench / "typical"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells of bench\n* analog, extracted by Magic\n"
                                            ".subckt analog a b\n.ends\n")
    return run


# WORST VALUE

@pytest.mark.parametrize("values, low, high, expected", [
    ([1.5, 3.25], None, 5, 3.25),
    ([3.25, 1.5], None, 5, 3.25),
    ([60.0, 52.5], 45, None, 52.5),
    ([52.5, 60.0], 45, None, 52.5),
    ([-120.0, 90.0], -100, 100, -120.0),
    ([90.0, -120.0], -100, 100, -120.0),
    ([110.0, -95.0], -100, 100, 110.0),
    ([-95.0, 110.0], -100, 100, 110.0),
    ([-130.0, 120.0], -100, 100, -130.0),
    ([120.0, -130.0], -100, 100, -130.0),
    ([-20.0, 10.0], -100, 100, -20.0),
    ([10.0, -20.0], -100, 100, -20.0),
])
def test_worst_value(values, low, high, expected):
    assert datasheet.worst(values, low, high) == expected


def test_negative_value_fails_a_lone_max():
    assert datasheet.margin(-0.5, None, 5) < 0
    assert datasheet.margin(0.5, None, 5) == 4.5


def test_rows_from_values(tmp_path):
    rows = demo_rows(make_run(tmp_path))

    error = rows["demo:error"]
    assert error["figures"] == {"typical": 3.25, "slow": 3.5, "fast": 6.5}
    assert error["status"] == "not met"
    assert error["limit"] == "at most 5 mV"
    assert error["view"] == "extracted analog"

    margin = rows["demo:margin"]
    assert margin["figures"] == {"typical": 52.5, "slow": 47.0, "fast": 44.0}
    assert margin["status"] == "not met"
    assert margin["limit"] == "at least 45 deg, at -40, 85 C"

    drift = rows["demo:drift"]
    assert drift["figures"] == {"typical": -120.0, "slow": 110.0, "fast": -20.0}
    assert drift["status"] == "not met"
    assert drift["limit"] == "-100 to 100 uV/us, at 85 C"

    spread = rows["demo:spread"]
    assert spread["figures"] == {"fast": 2.5}
    assert spread["cells"] == {"typical": "", "slow": "", "fast": "2.5"}
    assert spread["status"] == "met"


def test_row_missing_from_run_is_not_run(tmp_path):
    current = demo_rows(make_run(tmp_path))["demo:current"]
    assert current["cells"] == {"typical": "not run", "slow": "not run", "fast": "not run"}
    assert current["status"] == "not run (stretch), pending"
    assert current["figures"] == {}


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("name, message", [
    ("values_garbled.csv", "not a number"),
    ("values_columns.csv", "columns"),
])
def test_garbled_values_fail(tmp_path, name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        demo_rows(make_run(tmp_path, name))


def test_missing_values_fail(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        demo_rows(run)


def test_unknown_row_fails(tmp_path):
    run = make_run(tmp_path)
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.write("gain,typical,1.0,dB,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="gain"):
        demo_rows(run)


def test_missing_run_folder_fails_the_script(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), "--runs", str(tmp_path / "peakhold"),
                             "--signoff", str(ROOT / "signoff")], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "no run folder" in result.stderr


# WAVE FILES

def droop_run(tmp_path, waves):
    run = tmp_path / "peakhold"
    folder = run / "spec" / "droop" / "typical_temp_85"
    folder.mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                             "droop,typical temp=85,-1.0,uV/us,configured\n")
    if waves:
        shutil.copy(CASES / waves, folder / "droop_waves.txt")
    return run


def test_droop_rates_from_waves(tmp_path):
    rates = datasheet.plot_droop(droop_run(tmp_path, "droop_waves.txt"), tmp_path / "droop.png")
    small, large = rates["typical"]
    assert small == pytest.approx(-208.96, abs=0.05)
    assert large == pytest.approx(-100.62, abs=0.05)
    assert (tmp_path / "droop.png").stat().st_size > 1000


def test_input_peaks():
    waves = datasheet.read_wrdata(CASES / "droop_waves.txt", ["time", "v(in)", "v(out)"])
    assert datasheet.input_peaks(waves["time"], waves["v(in)"], 1.31) == [1e-6, 1.01e-4]


@pytest.mark.parametrize("waves", ["droop_waves_garbled.txt", None])
def test_bad_wave_file_fails(tmp_path, waves):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.plot_droop(droop_run(tmp_path, waves), tmp_path / "droop.png")


def test_offset_log_needs_one_line_a_sample(tmp_path):
    folder = tmp_path / "spec" / "offset"
    for sample, text in [(1, "offset_mv = -666.5\n"), (2, "offset_mv = -662.5\n")]:
        (folder / f"typical_sample_{sample}").mkdir(parents=True)
        (folder / f"typical_sample_{sample}" / "run.log").write_text(text)
    assert datasheet.offsets(tmp_path, "typical") == [-666.5, -662.5]

    (folder / "typical_sample_2" / "run.log").write_text("offset: no capture\n")
    with pytest.raises(datasheet.DatasheetError, match="0 times"):
        datasheet.offsets(tmp_path, "typical")


# MARKED BLOCKS

def test_block_replacement_keeps_the_text_around():
    text = (CASES / "document.md").read_text()
    result = datasheet.replace_block(text, "results", "| new | table |\n")
    head, tail = text.split("old table\n")
    assert result == head + "| new | table |\n" + tail
    assert datasheet.replace_block(result, "results", "| new | table |") == result


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("<!-- end of generated results -->\n", ""),
    lambda text: text.replace("<!-- generated by tools/datasheet.py: results -->\n", ""),
    lambda text: text + "<!-- generated by tools/datasheet.py: results -->\n",
    lambda text: text.replace("<!-- generated by tools/datasheet.py: results -->", "BEGIN")
                     .replace("<!-- end of generated results -->", "<!-- generated by tools/datasheet.py: results -->")
                     .replace("BEGIN", "<!-- end of generated results -->"),
])
def test_missing_doubled_or_swapped_marker_fails(damage):
    text = damage((CASES / "document.md").read_text())
    with pytest.raises(datasheet.DatasheetError, match="exactly one|comes before"):
        datasheet.replace_block(text, "results", "new")


def test_other_block_name_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block((CASES / "document.md").read_text(), "plots", "new")


# MODEL RECORDS

def test_model_records(tmp_path):
    assert datasheet.plot_model_sweep(CASES / "linearity_sweep.csv", tmp_path / "sweep.png") == 3
    assert datasheet.plot_spectrum(CASES / "spectrum.csv", tmp_path / "spectrum.png") == 17


@pytest.mark.parametrize("name", ["spectrum_garbled.csv", "no_spectrum.csv", "linearity_sweep.csv"])
def test_bad_spectrum_fails(tmp_path, name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.plot_spectrum(CASES / name, tmp_path / "spectrum.png")


def test_model_block_names_what_is_left_out(tmp_path):
    text = datasheet.model_block(CASES, ["spectrum"], {"model": "the model is not built yet"}, tmp_path,
                                 CASES / "model_run")
    assert "(model_linearity.png)" in text
    assert "records/spectrum.csv is left out" in text
    assert "the model is not built yet" in text
    assert not (tmp_path / "spectrum.png").exists()


def test_fitted_parameters_one_column_a_run():
    table = datasheet.fitted_parameters(CASES / "model_run")
    assert "| fast, 85 C | typical |" in table
    assert "| leak | A | net leakage out of hold at VBASE | 2.5635e-11 | 1.1421e-13 |" in table


def test_fitted_parameters_missing_one_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "typical"
    folder.mkdir(parents=True)
    text = (CASES / "model_run" / "spec" / "model" / "typical" / "command.log").read_text()
    (folder / "command.log").write_text(text.replace("fitted fbw", "fbw"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fitted_parameters(tmp_path)


def test_fitted_parameters_without_runs_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fitted_parameters(tmp_path)


def test_records_comment_lines_are_notes_not_rows(tmp_path):
    path = tmp_path / "spectrum.csv"
    path.write_text("# generated by make spectrum\n# noise: 70 uV rms at hold\nheight_mv,counts\n150.0,3\n150.5,4\n")
    assert datasheet.record_notes(path) == ["generated by make spectrum", "noise: 70 uV rms at hold"]
    assert datasheet.read_records(path, ["height_mv", "counts"])["counts"] == [3.0, 4.0]


def test_spectrum_lines_split_at_gaps():
    assert datasheet.spectrum_lines([149.9, 150.0, 150.1, 400.0, 400.02]) == [[0, 1, 2], [3, 4]]


def test_spectrum_heights_out_of_order_fail(tmp_path):
    path = tmp_path / "spectrum.csv"
    path.write_text("height_mv,counts\n150.02,3\n150.0,4\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.plot_spectrum(path, tmp_path / "spectrum.png")
