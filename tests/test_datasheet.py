import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
BENCH_RUN = CASES / "bench_run"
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


# VIEWS

EXTRACTED_CELLS = "* The cells of bench\n* analog, extracted by Magic\n.subckt analog a b\n.ends\n"


def command_case(tmp_path, model_command=True):
    """A configuration with a deck bench and a command bench whose folders both hold extracted cells."""
    (tmp_path / "signoff").mkdir()
    bench = 'command = "python3 model/fit.py"\ncell = ["analog"]' if model_command else 'deck = "model.sp"'
    (tmp_path / "signoff" / "views.toml").write_text(
        f'[[bench]]\nname = "capture"\ndeck = "capture.sp"\n\n[[bench]]\nname = "model"\n{bench}\n\n'
        '[[spec]]\nname = "error"\nfigure = "capture.error_mv"\nmax = 5\nunit = "mV"\n\n'
        '[[spec]]\nname = "agreement"\nfigure = "model.agreement_mv"\nmax = 2\nunit = "mV"\n')
    run = tmp_path / "views"
    for bench_name in ["capture", "model"]:
        (run / "spec" / bench_name / "typical").mkdir(parents=True)
        (run / "spec" / bench_name / "typical" / "cells.spice").write_text(EXTRACTED_CELLS)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                             "error,typical,1.5,mV,layout\nagreement,typical,0.75,mV,layout\n")
    config = datasheet.read_config(tmp_path / "signoff" / "views.toml", root=tmp_path)
    return {row["key"]: row for row in datasheet.config_rows(config, run, {})}


def test_command_bench_is_labelled_before_its_cells(tmp_path):
    rows = command_case(tmp_path)
    assert rows["views:agreement"]["view"] == "model"
    assert rows["views:error"]["view"] == "extracted analog"


def test_deck_named_like_a_command_bench_reads_its_cells(tmp_path):
    assert command_case(tmp_path, model_command=False)["views:agreement"]["view"] == "extracted analog"


def test_command_bench_without_a_label_fails(tmp_path, monkeypatch):
    monkeypatch.delitem(datasheet.COMMAND_VIEWS, "model")
    with pytest.raises(datasheet.DatasheetError, match="no view label"):
        command_case(tmp_path)


def test_out_of_reach_row_is_marked(tmp_path):
    (tmp_path / "drift.toml").write_text(
        '[[spec]]\nname = "armed"\nfigure = "droop.armed_uv_per_us"\nmax = 0\nunit = "uV/us"\n'
        'out_of_reach = ["one", "two", "three"]\n')
    run = tmp_path / "drift"
    (run / "spec" / "droop" / "typical").mkdir(parents=True)
    (run / "spec" / "droop" / "typical" / "cells.spice").write_text(EXTRACTED_CELLS)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\narmed,typical,3.33,uV/us,layout\n")
    config = datasheet.read_config(tmp_path / "drift.toml", root=tmp_path)
    row = datasheet.config_rows(config, run, {"drift:spec:armed": "out of reach"})[0]
    assert row["status"] == "not met, out of reach, pending"
    assert row["limit"] == "at most 0 uV/us"


def test_sequencer_cells_are_named():
    assert datasheet.bench_view(BENCH_RUN, "wake") == "extracted analog, schematic sequencer"


# FIGURES QUOTED FROM RUNS

def test_wake_text_quotes_the_printed_time():
    assert datasheet.wake_text(BENCH_RUN) == ("READY rises 2.1 to 2.15 us after WAKE at the typical, slow and "
                                              "fast corners (wake bench in tests/cases/datasheet/bench_run, "
                                              "extracted analog, schematic sequencer).")


def test_wake_text_of_equal_times(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(BENCH_RUN / "spec" / "wake", run / "spec" / "wake")
    for corner in ["slow", "fast"]:
        (run / "spec" / "wake" / corner / "run.log").write_text("ready_us = 2.125\n")
    assert "READY rises 2.125 us after WAKE" in datasheet.wake_text(run)


@pytest.mark.parametrize("text", ["ready: no rising edge\n", "ready_us = 2.125\nready_us = 2.175\n",
                                  "ready_us = 2.1x\n"])
def test_wake_text_needs_one_time_a_corner(tmp_path, text):
    run = tmp_path / "run"
    shutil.copytree(BENCH_RUN / "spec" / "wake", run / "spec" / "wake")
    (run / "spec" / "wake" / "slow" / "run.log").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.wake_text(run)


def test_wake_text_without_runs_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no run folder"):
        datasheet.wake_text(tmp_path)


def test_junction_range_over_every_corner():
    note = datasheet.junction_note(BENCH_RUN)
    assert "174 to 216 fF" in note
    assert "the typical, slow and fast corners" in note


@pytest.mark.parametrize("line", ["", "p-well junction at 0.6 V and 1.7 V: 179.3 fF\n",
                                  "p-well junction at 0.6 V and 1.7 V: abc fF, 205.8 fF\n",
                                  "p-well junction at 0.6 V and 1.7 V: 0 fF, 205.8 fF\n"])
def test_junction_needs_a_readable_line(tmp_path, line):
    run = tmp_path / "run"
    shutil.copytree(BENCH_RUN / "spec" / "isolbox", run / "spec" / "isolbox")
    (run / "spec" / "isolbox" / "slow_temp_85" / "run.log").write_text("reverse_na = 0.0146\n" + line)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.junction_note(run)


def test_reset_lift_figures():
    text = datasheet.reset_lift_block(BENCH_RUN)
    assert "8.12 to 8.21 uA" in text
    assert "51.7 to 55.8 mV above VBASE" in text
    assert "35.3 to 39.9 nA" in text
    assert "0.231 to 0.247 mV" in text
    assert "extracted analog" in text


@pytest.mark.parametrize("name", ["reset_lift_mv", "rest_lift_mv", "rest_current_na"])
def test_reset_lift_missing_figure_fails(tmp_path, name):
    run = tmp_path / "run"
    shutil.copytree(BENCH_RUN / "spec" / "reset_lift", run / "spec" / "reset_lift")
    log = run / "spec" / "reset_lift" / "fast" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith(name)))
    with pytest.raises(datasheet.DatasheetError, match=name):
        datasheet.reset_lift_block(run)


def test_reset_lift_with_the_sign_wrong_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(BENCH_RUN / "spec" / "reset_lift", run / "spec" / "reset_lift")
    log = run / "spec" / "reset_lift" / "slow" / "run.log"
    log.write_text(log.read_text().replace("reset_lift_mv = 55.778", "reset_lift_mv = -55.778"))
    with pytest.raises(datasheet.DatasheetError, match="not positive"):
        datasheet.reset_lift_block(run)


def run_script(tmp_path, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), "--signoff", str(ROOT / "signoff"),
                           "--datasheet", str(tmp_path / "datasheet.md"), "--readme", str(tmp_path / "README.md"),
                           *arguments], capture_output=True, text=True, cwd=tmp_path)


def test_script_blocks_from_single_bench_runs(tmp_path):
    for bench in ["wake", "reset_lift"]:
        shutil.copytree(BENCH_RUN / "spec" / bench, tmp_path / f"peakhold.sim.{bench}" / "spec" / bench)
    marked = "Text.\n<!-- generated by tools/datasheet.py: {0} -->\nSTALE TEXT\n<!-- end of generated {0} -->\n"
    (tmp_path / "datasheet.md").write_text(marked.format("wake") + marked.format("reset_lift"))
    (tmp_path / "README.md").write_text(marked.format("wake"))
    result = run_script(tmp_path, "--blocks", "wake", "reset_lift", "--plot-runs",
                        str(tmp_path / "peakhold.sim.wake"), str(tmp_path / "peakhold.sim.reset_lift"))
    assert result.returncode == 0, result.stderr
    readme = (tmp_path / "README.md").read_text()
    assert "READY rises 2.1 to 2.15 us after WAKE" in readme
    assert "STALE TEXT" not in readme
    sheet = (tmp_path / "datasheet.md").read_text()
    assert "- The channel raises WAKE. READY rises 2.1 to 2.15 us" in sheet
    assert "51.7 to 55.8 mV above VBASE" in sheet


def test_script_block_without_its_run_fails(tmp_path):
    (tmp_path / "datasheet.md").write_text("<!-- generated by tools/datasheet.py: reset_lift -->\n"
                                           "<!-- end of generated reset_lift -->\n")
    result = run_script(tmp_path, "--blocks", "reset_lift")
    assert result.returncode != 0
    assert "no run of bench reset_lift" in result.stderr


def test_script_results_need_whole_runs(tmp_path):
    result = run_script(tmp_path, "--blocks", "results")
    assert result.returncode != 0
    assert "need --runs" in result.stderr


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
    assert not (tmp_path / "spectrum.png").exists()


@pytest.mark.parametrize("name", ["no_linearity_sweep.csv", "spectrum.csv", "spectrum_garbled.csv"])
def test_bad_sweep_fails(tmp_path, name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.plot_model_sweep(CASES / name, tmp_path / "sweep.png")
    assert not (tmp_path / "sweep.png").exists()


def test_missing_records_fail_the_model_block(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.model_block(tmp_path, [], {}, tmp_path, CASES / "model_run")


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


def model_runs(tmp_path, typical_text):
    for corner, text in [("fast_temp_85", None), ("typical", typical_text)]:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        source = (CASES / "model_run" / "spec" / "model" / corner / "command.log").read_text()
        (folder / "command.log").write_text(source if text is None else text(source))
    return tmp_path


def test_fitted_parameters_take_new_names(tmp_path):
    def added(text):
        return text.replace("fitted leak", "fitted chold = 2.1e-12\nfitted ksteer = 3.5e-14\nfitted leak")
    run = model_runs(tmp_path, added)
    for corner in ["fast_temp_85"]:
        log = run / "spec" / "model" / corner / "command.log"
        log.write_text(added(log.read_text()))
    table = datasheet.fitted_parameters(run)
    assert "| chold | F | hold capacitance, the array and the extracted hold net | 2.1e-12 | 2.1e-12 |" in table
    assert "| ksteer |  |  | 3.5e-14 | 3.5e-14 |" in table


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("fitted fbw", "fbw"),
    lambda text: text.replace("fitted gm = 5.92722e-05", "fitted gm = 5.9e-05 A/V"),
    lambda text: text.replace("fitted gm = 5.92722e-05", "fitted gm = nan"),
    lambda text: text + "fitted gain = 1.0\n",
    lambda text: "agreement_mv = 0.7368\n",
])
def test_fitted_parameters_damaged_log_fails(tmp_path, damage):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fitted_parameters(model_runs(tmp_path, damage))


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


def test_held_figures():
    text = datasheet.held_block(BENCH_RUN)
    assert "hold moves -1.4 to -1.93 mV at the typical, slow and fast corners" in text
    assert "by at most 0.145 mV" in text
    assert "extracted analog" in text


def test_held_worst_feedthrough_in_either_order(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(BENCH_RUN / "spec" / "feedthrough", run / "spec" / "feedthrough")
    fast = run / "spec" / "feedthrough" / "fast" / "run.log"
    typical = run / "spec" / "feedthrough" / "typical" / "run.log"
    fast_text, typical_text = fast.read_text(), typical.read_text()
    fast.write_text(typical_text)
    typical.write_text(fast_text.replace("feedthrough_mv = 0.085", "feedthrough_mv = -0.31"))
    assert "by at most 0.31 mV" in datasheet.held_block(run)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("steering move", "steering"),
    lambda text: text.replace("(mV): -1.93", "(mV): soon"),
    lambda text: text.replace("(mV): -1.93", "(mV): 1.93"),
    lambda text: text.replace("feedthrough_mv = 0.085\n", ""),
    lambda text: text.replace("feedthrough_mv = 0.085", "feedthrough_mv = nan"),
])
def test_held_with_a_damaged_log_fails(tmp_path, damage):
    run = tmp_path / "run"
    shutil.copytree(BENCH_RUN / "spec" / "feedthrough", run / "spec" / "feedthrough")
    log = run / "spec" / "feedthrough" / "fast" / "run.log"
    log.write_text(damage(log.read_text()))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.held_block(run)


def test_pulse_peaks_found_in_order():
    times = [k * 0.1 for k in range(40)]
    inputs = [1.3] * 40
    inputs[5:9] = [1.33, 1.35, 1.34, 1.31]
    inputs[20:26] = [1.6, 2.0, 2.3, 2.2, 1.9, 1.4]
    assert datasheet.pulse_peaks(times, inputs) == [pytest.approx(0.6), pytest.approx(2.2)]


def test_pulse_peaks_ignore_a_step_below_the_margin():
    times = [k * 0.1 for k in range(10)]
    assert datasheet.pulse_peaks(times, [1.3, 1.31, 1.315, 1.3] + [1.3] * 6) == []


def peak_run(tmp_path, latency="0.3", error="0.2"):
    run = tmp_path / "run"
    for corner in ["typical", "slow", "fast"]:
        folder = run / "spec" / "function" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells of bench function\n* analog, extracted by Magic\n")
        (folder / "run.log").write_text("".join(f"peak_latency_us = {latency}\n" for _ in range(3))
                                        + "".join(f"peak_hold_error_mv = {error}\n" for _ in range(3)))
    times = [k * 20e-9 for k in range(600)]
    rows = ["time v(in) v(xdut.xanalog.hold) v(out) v(xdut.pf) v(peak)"]
    for t in times:
        pulse = 0.05 * math.exp(-((t - 3e-6) / 0.5e-6) ** 2) + 1.0 * math.exp(-((t - 9e-6) / 0.5e-6) ** 2)
        rows.append(f"{t:.6e} {1.3 + pulse:.6f} 1.3 0.6 0 0")
    (run / "spec" / "function" / "typical" / "function_waves.txt").write_text("\n".join(rows) + "\n")
    return run


def test_peak_block_quotes_the_function_figures(tmp_path):
    text = datasheet.peak_block(peak_run(tmp_path), tmp_path)
    assert "PEAK rises 0.3 us after the input's peak" in text
    assert "within 0.2 mV of OUT 2.5 us after the peak" in text
    assert (tmp_path / "peak.png").exists()


@pytest.mark.parametrize("latency, error", [("-0.1", "0.2"), ("0.3", "nan"), ("soon", "0.2")])
def test_peak_block_with_a_bad_figure_fails(tmp_path, latency, error):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.peak_block(peak_run(tmp_path, latency, error), tmp_path)
