#!/usr/bin/env python3
"""Results tables and plots of the datasheet, made from signoff runs and the model's records."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import inl  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow", "fast"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE_SIZE = (6, 3.5)
DPI = 100

# A command bench's folders may hold the cells it reads, which are not what its rows judge.
COMMAND_VIEWS = {
    "model": "model",
    "logic": "RTL and gate netlist",
    "flow": "routed sequencer",
}

RECORDS = {
    "linearity_sweep": ("records/linearity_sweep.csv", ["amplitude_mv", "peak_v", "hold_v", "out_v", "error_mv"]),
    "spectrum": ("records/spectrum.csv", ["height_mv", "counts"]),
}


class DatasheetError(Exception):
    pass


# CONFIGURATIONS

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as exc:
        raise DatasheetError(f"cannot read {path}: {exc.strerror}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from exc


def read_config(path, root=ROOT):
    """Rows and benches of one configuration, its included files first."""
    path = Path(path)
    data = read_toml(path)
    specs, benches = [], {}
    if "include" in data:
        included = read_config(root / data["include"], root)
        specs += included["specs"]
        benches.update(included["benches"])
    specs += data.get("spec", [])
    for bench in data.get("bench", []):
        benches[bench["name"]] = bench
    name = path.name.removesuffix(".toml").removesuffix(".limits")
    return {"name": name, "specs": specs, "benches": benches}


def bench_of(spec):
    return spec["figure"].split(".", 1)[0]


def read_pending(path):
    """Keys and reasons of the pending list, in file order."""
    pending = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise DatasheetError(f"cannot read {path}: {exc.strerror}") from exc
    for line in lines:
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        pending[key] = reason.strip()
    return pending


# VALUES AND JUDGEMENT

def read_values(path):
    """Rows of a values.csv as (row, where, value, unit)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise DatasheetError(f"cannot read {path}: {exc.strerror}") from exc
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {VALUE_COLUMNS}")
    entries = []
    for number, record in enumerate(reader, start=2):
        if None in record or any(record[column] is None for column in VALUE_COLUMNS):
            raise DatasheetError(f"{path} line {number} has {len(VALUE_COLUMNS)} columns in the header only")
        try:
            value = float(record["value"])
        except ValueError as exc:
            raise DatasheetError(f"{path} line {number}: value {record['value']!r} is not a number") from exc
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: value {record['value']!r} is not finite")
        if not record["row"] or not record["where"]:
            raise DatasheetError(f"{path} line {number} has no row or place")
        entries.append((record["row"], record["where"], value, record["unit"]))
    return entries


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def margin(value, low, high):
    """Distance inside the limits, negative when a limit is missed."""
    inside = math.inf
    if low is not None:
        inside = min(inside, value - low)
    if high is not None:
        inside = min(inside, high - value)
        # A lone max met only by a negative value is a failure.
        if low is None and value < 0:
            inside = min(inside, value)
    return inside


def worst(values, low, high):
    """The value nearest to or furthest past a limit, the first one on a tie."""
    if not values:
        raise DatasheetError("no values to judge")
    return min(values, key=lambda value: margin(value, low, high))


def judge(spec, entries, corners=CORNERS):
    """Worst value at each corner and whether every value holds."""
    low, high = spec.get("min"), spec.get("max")
    by_corner = {}
    for _, where, value, _ in entries:
        corner = corner_of(where)
        if corner not in corners:
            raise DatasheetError(f"row {spec['name']}: place {where!r} names no corner")
        by_corner.setdefault(corner, []).append(value)
    figures = {corner: worst(values, low, high) for corner, values in by_corner.items()}
    met = all(margin(value, low, high) >= 0 for value in figures.values())
    return figures, met


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = f"at least {number(low)}"
    if unit:
        text += f" {unit}"
    conditions = []
    temps = spec.get("at", {}).get("temp")
    if temps is not None:
        temps = temps if isinstance(temps, list) else [temps]
        conditions.append("at " + ", ".join(number(temp) for temp in temps) + " C")
    if "samples" in spec:
        if "statistic" in spec:
            conditions.append(f"{spec['statistic']} of {spec['samples']} seeds")
        else:
            conditions.append(f"every one of {spec['samples']} seeds")
    if conditions:
        text += ", " + ", ".join(conditions)
    return text


def number(value):
    if isinstance(value, int) or float(value).is_integer():
        return str(int(value))
    return f"{value:.4g}"


# VIEWS

def view_of(folder):
    """The view that the cells of one run folder describe, from the comment above each subcircuit."""
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise DatasheetError(f"cannot read {path}: {exc.strerror}") from exc
    extracted, schematic, standard_cells = [], [], False
    for comment, line in zip(lines, lines[1:]):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt" or not comment.startswith("* "):
            continue
        name = fields[1]
        if comment[2:].strip() == f"{name}, extracted by Magic":
            extracted.append(name)
        elif name.startswith("sg13g2_"):
            standard_cells = True
        else:
            schematic.append(name)
    parts = [f"extracted {name}" for name in extracted]
    parts += [f"schematic {name}" for name in schematic]
    if standard_cells:
        parts.append("schematic sequencer")
    return ", ".join(parts) if parts else "kit devices only"


def command_view(config, bench):
    """The label of a command bench, or None for a deck."""
    entry = config["benches"].get(bench)
    if entry is None or "command" not in entry:
        return None
    if bench not in COMMAND_VIEWS:
        raise DatasheetError(f"command bench {bench} of signoff/{config['name']}.toml has no view label")
    return COMMAND_VIEWS[bench]


def bench_view(run, bench):
    folders = sorted((Path(run) / "spec" / bench).glob("*/"))
    if not folders:
        raise DatasheetError(f"{run}: no run folder of bench {bench}")
    views = {view_of(folder) for folder in folders}
    if len(views) != 1:
        raise DatasheetError(f"{run}: the runs of bench {bench} are on different views: {sorted(views)}")
    return views.pop()


# RESULTS TABLE

def config_rows(config, run, pending):
    """One table row for each row of a configuration."""
    entries = []
    if run is not None:
        entries = read_values(Path(run) / "spec" / "values.csv")
        known = {spec["name"]: spec for spec in config["specs"]}
        for row, where, _, unit in entries:
            if row not in known:
                raise DatasheetError(f"{run}: row {row} is not in signoff/{config['name']}.toml")
            if unit != known[row].get("unit", ""):
                raise DatasheetError(f"{run}: row {row} at {where} is in {unit!r}, "
                                     f"the row in {known[row].get('unit', '')!r}")
    rows = []
    for spec in config["specs"]:
        name = spec["name"]
        bench = bench_of(spec)
        mine = [entry for entry in entries if entry[0] == name]
        judged = spec.get("corners", CORNERS)
        key = f"{config['name']}:spec:{name}"
        row = {"key": f"{config['name']}:{name}", "spec": spec, "bench": bench,
               "limit": limit_text(spec), "stretch": spec.get("stretch", False),
               "pending": key in pending, "figures": {}, "view": ""}
        if run is None:
            row["status"] = "left out"
            row["cells"] = {corner: ("left out" if corner in judged else "") for corner in CORNERS}
        elif not mine:
            row["status"] = "not run"
            row["cells"] = {corner: ("not run" if corner in judged else "") for corner in CORNERS}
            row["view"] = command_view(config, bench) or ""
        else:
            figures, met = judge(spec, mine)
            missing = [corner for corner in judged if corner not in figures]
            row["figures"] = figures
            row["cells"] = {corner: (number_cell(figures[corner]) if corner in figures
                                     else "not run" if corner in judged else "") for corner in CORNERS}
            row["status"] = "not met" if not met else ("not run at " + ", ".join(missing)) if missing else "met"
            row["view"] = command_view(config, bench) or bench_view(run, bench)
        if row["stretch"]:
            row["status"] += " (stretch)"
        if spec.get("out_of_reach"):
            row["status"] += ", out of reach"
        if row["pending"]:
            row["status"] += ", pending"
        rows.append(row)
    return rows


def number_cell(value):
    return f"{value:.4g}"


def results_table(rows, describe=False):
    header = ["Row", "Limit", "typical", "slow", "fast", "Status", "View", "Bench"]
    if describe:
        header.insert(1, "What is measured")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        cells = [f"`{row['key']}`", row["limit"]] + [row["cells"][corner] for corner in CORNERS]
        cells += [row["status"], row["view"], row["bench"]]
        if describe:
            cells.insert(1, row["spec"].get("about", ""))
        lines.append("| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |")
    return "\n".join(lines)


def pending_list(pending, rows):
    lines = []
    unmet = [row for row in rows if row["status"].startswith("not met") and not row["stretch"]]
    for row in unmet:
        if not row["pending"]:
            lines.append(f"- `{row['key']}` is not met and is not on signoff/pending.")
    for key, reason in pending.items():
        lines.append(f"- `{key}`: {reason}")
    return "\n".join(lines)


# WAVE FILES AND RUN LOGS

def read_wrdata(path, names):
    """Named columns of a wrdata file with one scale and a header, as lists."""
    try:
        table = inl.read_waves(path, [name for name in names if name != "time"])
    except OSError as exc:
        raise DatasheetError(f"cannot read {path}: {exc.strerror}") from exc
    except inl.InlError as exc:
        raise DatasheetError(str(exc)) from exc
    return table


def read_ac(path, names):
    """An AC wrdata file: frequency and the named real columns."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise DatasheetError(f"cannot read {path}: {exc.strerror}") from exc
    if not lines:
        raise DatasheetError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in ["frequency"] + names if name not in header]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    table = {name: [] for name in ["frequency"] + names}
    for number_, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise DatasheetError(f"{path} line {number_} has {len(fields)} fields")
        try:
            for name in table:
                table[name].append(float(fields[header.index(name)]))
        except ValueError as exc:
            raise DatasheetError(f"{path} line {number_} is not numeric") from exc
    if len(table["frequency"]) < 2:
        raise DatasheetError(f"{path} holds fewer than two points")
    return table


FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def printed(path, name):
    """Every value that a run.log prints under one figure name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise DatasheetError(f"cannot read {path}: {exc.strerror}") from exc
    values = []
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError as exc:
                raise DatasheetError(f"{path}: {line.strip()!r} is not a number") from exc
    return values


def read_records(path, columns):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise DatasheetError(f"cannot read {path}: {exc.strerror}") from exc
    # lines that begin with '#' name the command and the conditions of the record
    reader = csv.DictReader(line for line in text.splitlines() if not line.startswith("#"))
    if reader.fieldnames is None or any(column not in reader.fieldnames for column in columns):
        raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {columns}")
    table = {column: [] for column in columns}
    for number_, record in enumerate(reader, start=2):
        for column in columns:
            try:
                value = float(record[column])
            except (TypeError, ValueError) as exc:
                raise DatasheetError(f"{path} line {number_}: {column} is not a number") from exc
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number_}: {column} is not finite")
            table[column].append(value)
    if not table[columns[0]]:
        raise DatasheetError(f"{path} holds no records")
    return table


def record_notes(path):
    """The comment lines of a records file, without their '#'."""
    lines = Path(path).read_text().splitlines()
    return [line.lstrip("#").strip() for line in lines if line.startswith("#")]


FITTED = re.compile(r"^fitted (\w+) = (\S+)\s*$")
# Units and meanings of the parameters that the model bench is known to print; a parameter
# printed under another name is still tabled, with its unit and meaning left blank.
PARAMETERS = {
    "gain": ("V/V", "static gain of hold against IN"),
    "offset": ("V", "hold minus IN at zero charging current"),
    "gm": ("A/V", "rectifier transconductance"),
    "imax": ("A", "charging current limit"),
    "fbw": ("Hz", "loop bandwidth"),
    "chold": ("F", "hold capacitance, the array and the extracted hold net"),
    "cin": ("F", "capacitance from IN to hold in the extracted netlist"),
    "leak": ("A", "net leakage out of hold at VBASE"),
    "gleak": ("A/V", "rise of the leakage with hold"),
    "fgain": ("V/V", "follower gain"),
    "foffset": ("V", "follower output at hold = 0, extrapolated"),
    "qsteer": ("C", "charge that leaves hold as the pair steers to fb"),
    "wsteer": ("V", "hold above its balance point at 76 % of that charge"),
    "ithr": ("A", "charging current at which the peak flag falls"),
}


def fitted_values(log):
    """Every 'fitted NAME = VALUE' line of one command.log, in the order printed."""
    values = {}
    for line in log.read_text().splitlines():
        match = FITTED.match(line)
        if not match:
            if line.startswith("fitted "):
                raise DatasheetError(f"{log}: {line.strip()!r} is not a fitted parameter line")
            continue
        name = match.group(1)
        if name in values:
            raise DatasheetError(f"{log} prints the fitted {name} twice")
        try:
            values[name] = float(match.group(2))
        except ValueError as exc:
            raise DatasheetError(f"{log}: {line.strip()!r} is not a number") from exc
        if not math.isfinite(values[name]):
            raise DatasheetError(f"{log}: {line.strip()!r} is not finite")
    if not values:
        raise DatasheetError(f"{log} prints no fitted parameter")
    return values


def fitted_parameters(run):
    """Parameter table of the model bench's runs, one column a run folder."""
    logs = sorted((Path(run) / "spec" / "model").glob("*/command.log"))
    if not logs:
        raise DatasheetError(f"{run}: no model bench runs to read fitted parameters from")
    columns = []
    for log in logs:
        label = log.parent.name.replace("_temp_", ", ") + (" C" if "_temp_" in log.parent.name else "")
        columns.append((label, log, fitted_values(log)))
    names = list(columns[0][2])
    for _, log, values in columns[1:]:
        if list(values) != names:
            raise DatasheetError(f"{log} prints the fitted {', '.join(values)}, and {columns[0][1]} "
                                 f"the fitted {', '.join(names)}")
    lines = ["| Parameter | Unit | Meaning | " + " | ".join(label for label, _, _ in columns) + " |",
             "|---|---|---|" + "---|" * len(columns)]
    for name in names:
        unit, meaning = PARAMETERS.get(name, ("", ""))
        lines.append(f"| {name} | {unit} | {meaning} | "
                     + " | ".join(f"{values[name]:.5g}" for _, _, values in columns) + " |")
    return "\n".join(lines)


def corners_printed(run, row):
    """Corners at which values.csv holds a row, in corner order."""
    entries = read_values(Path(run) / "spec" / "values.csv")
    seen = {corner_of(where) for name, where, _, _ in entries if name == row}
    corners = [corner for corner in CORNERS if corner in seen]
    if not corners:
        raise DatasheetError(f"{run}: values.csv holds no {row} row to plot")
    return corners


# PLOTS

def new_figure(rows=1, **options):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, **options)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_capture_error(run, path):
    corners = corners_printed(run, "inl")
    figure, axes = new_figure()
    for corner in corners:
        folder = Path(run) / "spec" / "linearity" / corner
        try:
            schedule = inl.read_schedule((folder / "run.log").read_text())
            waves = inl.read_waves(folder / "linearity_waves.txt", ["v(in)", "v(xdut.hold)"])
            points = inl.captures(schedule, waves, "v(in)", ["v(xdut.hold)"])
        except OSError as exc:
            raise DatasheetError(f"cannot read {exc.filename}: {exc.strerror}") from exc
        except inl.InlError as exc:
            raise DatasheetError(f"{folder}: {exc}") from exc
        amplitudes = [amplitude for amplitude, _, _ in points]
        errors = [(held["v(xdut.hold)"] - peak) * 1000.0 for _, peak, held in points]
        axes.plot(amplitudes, errors, marker="o", label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("pulse amplitude (mV)")
    axes.set_ylabel("hold minus input peak (mV)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, path)
    return corners


def plot_model_sweep(records, path):
    table = read_records(records, RECORDS["linearity_sweep"][1])
    figure, axes = new_figure()
    axes.plot(table["amplitude_mv"], table["error_mv"], linewidth=1)
    axes.set_xlabel("pulse amplitude (mV)")
    axes.set_ylabel("capture error (mV)")
    axes.grid(True, alpha=0.3)
    save(figure, path)
    return len(table["amplitude_mv"])


def input_peaks(times, inputs, threshold):
    """Time of the maximum of every stretch where the input is above the threshold."""
    peaks, best = [], None
    for time, value in zip(times, inputs):
        if value > threshold:
            if best is None or value > best[1]:
                best = (time, value)
        elif best is not None:
            peaks.append(best[0])
            best = None
    if best is not None:
        peaks.append(best[0])
    return peaks


def plot_droop(run, path, start_us=7.0, span_us=80.0):
    """OUT after each capture, relative to its level start_us after the input peak."""
    corners = corners_printed(run, "droop")
    figure, panels = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharey=False)
    rates = {}
    for corner in corners:
        waves_path = Path(run) / "spec" / "droop" / f"{corner}_temp_85" / "droop_waves.txt"
        waves = read_wrdata(waves_path, ["time", "v(in)", "v(out)"])
        times, inputs, outputs = waves["time"], waves["v(in)"], waves["v(out)"]
        peaks = input_peaks(times, inputs, 1.31)
        if len(peaks) != 2:
            raise DatasheetError(f"{waves_path}: {len(peaks)} input pulses, expected 2")
        rates[corner] = []
        for panel, peak in zip(panels, peaks):
            begin = peak + start_us * 1e-6
            try:
                reference = inl.value_at(times, outputs, begin)
                final = inl.value_at(times, outputs, begin + span_us * 1e-6)
            except inl.InlError as exc:
                raise DatasheetError(f"{waves_path}: {exc}") from exc
            rates[corner].append((final - reference) / span_us * 1e6)
            window = [(t, v) for t, v in zip(times, outputs) if begin <= t <= begin + span_us * 1e-6]
            panel.plot([(t - peak) * 1e6 for t, _ in window], [(v - reference) * 1000.0 for _, v in window],
                       label=f"{corner}, 85 C")
    for panel, title in zip(panels, ["after the 50 mV capture", "after the 1 V capture"]):
        panel.set_title(title, fontsize=10)
        panel.set_xlabel("time after the input peak (us)")
        panel.grid(True, alpha=0.3)
    panels[0].set_ylabel("change of OUT (mV)")
    panels[0].legend(fontsize=8)
    save(figure, path)
    return rates


def plot_wake(run, path, corner="typical"):
    folder = Path(run) / "spec" / "wake" / corner
    names = ["v(wake)", "v(ready)", "v(xdut.xanalog.xcore_vbn)"]
    waves = read_wrdata(folder / "wake_waves.txt", ["time"] + names)
    micro = [t * 1e6 for t in waves["time"]]
    ready = printed(folder / "run.log", "ready_us")
    if len(ready) != 1:
        raise DatasheetError(f"{folder}/run.log prints ready_us {len(ready)} times, expected once")
    figure, (top, bottom) = new_figure(2, sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    top.plot(micro, waves["v(wake)"], label="WAKE")
    top.plot(micro, waves["v(ready)"], label="READY")
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.plot(micro, waves["v(xdut.xanalog.xcore_vbn)"], color="tab:green")
    bottom.set_ylabel("vbn (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    top.set_title(f"WAKE to READY {ready[0]:.3g} us", fontsize=10)
    save(figure, path)
    return ready[0]


def plot_loop(run, path, corner="typical", temp=27):
    folder = Path(run) / "spec" / "loop" / f"{corner}_temp_{temp}"
    figure, (gain, phase) = new_figure(2, sharex=True)
    for current, label in [("0.1u", "0.1 uA"), ("4u", "4 uA")]:
        table = read_ac(folder / f"loop_{current}.txt", ["gain_db", "phase_deg"])
        gain.plot(table["frequency"], table["gain_db"], label=label)
        phase.plot(table["frequency"], table["phase_deg"], label=label)
    gain.axhline(0, color="black", linewidth=0.5)
    gain.set_xscale("log")
    gain.set_ylabel("gain (dB)")
    gain.legend(fontsize=8)
    gain.grid(True, which="both", alpha=0.3)
    phase.axhline(-180, color="black", linewidth=0.5)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    save(figure, path)
    return margins(folder)


def margins(folder):
    values = printed(Path(folder) / "run.log", "pm_deg")
    if len(values) != 2:
        raise DatasheetError(f"{folder}/run.log prints pm_deg {len(values)} times, expected twice")
    return values


def offsets(run, corner):
    folders = sorted((Path(run) / "spec" / "offset").glob(f"{corner}_sample_*/"))
    if not folders:
        raise DatasheetError(f"{run}: no offset samples at {corner}")
    values = []
    for folder in folders:
        found = printed(folder / "run.log", "offset_mv")
        if len(found) != 1:
            raise DatasheetError(f"{folder}/run.log prints offset_mv {len(found)} times, expected once")
        values += found
    return values


def plot_offset(run, path):
    corners = corners_printed(run, "offset_sigma")
    figure, panels = plt.subplots(1, len(corners), figsize=FIGURE_SIZE, sharey=True, squeeze=False)
    summary = {}
    for panel, corner in zip(panels[0], corners):
        values = offsets(run, corner)
        if len(values) < 2:
            raise DatasheetError(f"{run}: {len(values)} offset sample at {corner}")
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        summary[corner] = (len(values), mean, sigma)
        panel.hist(values, bins=10, color="tab:blue", alpha=0.8)
        panel.set_title(f"{corner}\nsigma {sigma:.2f} mV", fontsize=9)
        panel.set_xlabel("offset (mV)")
        panel.tick_params(axis="x", labelsize=8)
        panel.grid(True, alpha=0.3)
    panels[0][0].set_ylabel("seeds")
    save(figure, path)
    return summary


def spectrum_lines(heights, gap_mv=5.0):
    """Groups of bin indices whose heights lie within gap_mv of their neighbours."""
    groups = [[0]]
    for index in range(1, len(heights)):
        if heights[index] - heights[index - 1] > gap_mv:
            groups.append([])
        groups[-1].append(index)
    return groups


def plot_spectrum(records, path):
    table = read_records(records, RECORDS["spectrum"][1])
    heights, counts = table["height_mv"], table["counts"]
    if any(b <= a for a, b in zip(heights, heights[1:])):
        raise DatasheetError(f"{records}: heights do not rise")
    steps = [b - a for a, b in zip(heights, heights[1:])]
    width = min(steps) if steps else 0.02
    # Each line is a few tenths of a millivolt wide, so each gets its own panel around it.
    groups = spectrum_lines(heights)
    figure, axes = plt.subplots(1, len(groups), figsize=FIGURE_SIZE, sharey=True, squeeze=False)
    for panel, group in zip(axes[0], groups):
        panel.bar([heights[i] for i in group], [counts[i] for i in group], width=width)
        centre = sum(heights[i] * counts[i] for i in group) / sum(counts[i] for i in group)
        panel.set_xlim(centre - 0.5, centre + 0.5)
        panel.set_title(f"{centre:.1f} mV", fontsize=9)
        panel.set_xlabel("height - line (mV)", fontsize=8)
        panel.set_xticks([centre - 0.4, centre, centre + 0.4], ["-0.4", "0", "+0.4"])
        panel.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("counts")
    save(figure, path)
    return int(sum(counts))


def render_layout(gds, path, cell="analog"):
    """KLayout's picture of a drawn cell, and its size from the bounding box."""
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"no layout at {gds}")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        raise DatasheetError(f"no layer properties at {properties}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise DatasheetError(f"{gds} has no cell {cell}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), FIGURE_SIZE[0] * DPI, int(FIGURE_SIZE[1] * DPI))
    box = top.dbbox()
    return box.width(), box.height()


CELL_CHECKS = {
    "core": "DRC, LVS, loop bench on the extract (signoff/core.toml)",
    "analog": "DRC, LVS, linearity bench on the extract (signoff/analog.toml)",
}


def cell_size(gds, cell):
    """Width and height in um of a drawn cell's bounding box."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"no layout at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise DatasheetError(f"{gds} has no cell {cell}")
    box = top.dbbox()
    if box.empty():
        raise DatasheetError(f"cell {cell} of {gds} is empty")
    return box.width(), box.height()


def cells_table(gds_folder):
    lines = ["| Cell | Size | Area | Checks |", "|---|---|---|---|"]
    for cell, checks in CELL_CHECKS.items():
        width, height = cell_size(Path(gds_folder) / f"{cell}.gds", cell)
        lines.append(f"| {cell} | {width:.1f} x {height:.1f} um | {width * height:,.0f} um2 | {checks} |")
    sources = " and ".join(run_label(Path(gds_folder) / f"{cell}.gds") for cell in CELL_CHECKS)
    return "\n".join(lines) + f"\n\nSizes are the cells' bounding boxes, generated by tools/datasheet.py from {sources}."


# MARKED BLOCKS

def begin_marker(name):
    return f"<!-- generated by tools/datasheet.py: {name} -->"


def end_marker(name):
    return f"<!-- end of generated {name} -->"


def replace_block(text, name, body, source="the document"):
    """Text with the lines between one pair of markers replaced by body."""
    begin, end = begin_marker(name), end_marker(name)
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"{source} needs exactly one {begin!r} and one {end!r}")
    head, rest = text.split(begin, 1)
    if end not in rest:
        raise DatasheetError(f"{source}: {end!r} comes before {begin!r}")
    middle, tail = rest.split(end, 1)
    if "<!-- generated by tools/datasheet.py:" in middle or "<!-- end of generated " in middle:
        raise DatasheetError(f"{source}: block {name} holds another marker")
    return f"{head}{begin}\n{body.strip()}\n{end}{tail}"


def update_file(path, blocks):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise DatasheetError(f"cannot read {path}: {exc.strerror}") from exc
    for name, body in blocks.items():
        text = replace_block(text, name, body, str(path))
    path.write_text(text)


# DATASHEET

def run_label(run):
    try:
        return str(Path(run).resolve().relative_to(ROOT))
    except ValueError:
        return str(run)


def corner_words(corners):
    if len(corners) == 1:
        return f"the {corners[0]} corner"
    return f"the {', '.join(corners[:-1])} and {corners[-1]} corners"


def caption(name, text, source):
    title = name.removesuffix(".png").replace("_", " ")
    return f"![{title}]({name})\n\n*{text} Generated by tools/datasheet.py from {source}.*"


def plots_block(runs, plot_runs, doc):
    """Run every plot of the transistor runs and return the captions."""
    peakhold = runs["peakhold"]

    def source(bench):
        return plot_runs.get(bench, peakhold)

    parts = []
    corners = plot_capture_error(source("linearity"), doc / "capture_error.png")
    view = bench_view(source("linearity"), "linearity")
    parts.append(caption("capture_error.png",
                         f"Capture error at hold against pulse amplitude (1 us peaking) at {corner_words(corners)}, "
                         f"{view}, from the linearity bench's captures.",
                         f"{run_label(source('linearity'))}"))

    corners = list(plot_droop(source("droop"), doc / "droop.png"))
    view = bench_view(source("droop"), "droop")
    parts.append(caption("droop.png",
                         f"OUT while a 50 mV and a 1 V capture are held at 85 C, at {corner_words(corners)}, "
                         f"{view}, relative to OUT 7 us after the input peak.",
                         run_label(source("droop"))))

    ready = plot_wake(source("wake"), doc / "wake.png")
    view = bench_view(source("wake"), "wake")
    parts.append(caption("wake.png",
                         f"Wake-up at the typical corner, {view}: WAKE, READY and the bias node vbn. "
                         f"READY rises {ready:.3g} us after WAKE.",
                         run_label(source("wake"))))

    pm = plot_loop(source("loop"), doc / "loop.png")
    view = bench_view(source("loop"), "loop")
    parts.append(caption("loop.png",
                         f"Loop gain and phase, loop broken at the feedback input, at 0.1 uA and 4 uA charging "
                         f"current, typical corner at 27 C, {view}. Phase margins "
                         f"{pm[0]:.1f} and {pm[1]:.1f} deg.",
                         run_label(source("loop"))))

    summary = plot_offset(source("offset"), doc / "offset.png")
    view = bench_view(source("offset"), "offset")
    counts = ", ".join(f"{count} at {corner}" for corner, (count, _, _) in summary.items())
    parts.append(caption("offset.png",
                         f"Offset (held OUT minus the input peak of a 500 mV pulse) of the mismatch seeds "
                         f"({counts}), {view}.",
                         run_label(source("offset"))))

    width, height = render_layout(ROOT / "build/gds/analog.gds", doc / "layout.png")
    parts.append(caption("layout.png",
                         f"Drawn layout of analog (core, both level shifters and the feedback strap), "
                         f"{width:.1f} x {height:.1f} um, {width * height:,.0f} um2 from the cell's bounding box, "
                         f"rendered by KLayout with the kit's layer properties.",
                         "build/gds/analog.gds"))
    return "\n\n".join(parts)


def model_block(records, left_out, pending, doc, run):
    parts = [f"Parameters fitted by the model bench on the extracted cells, one column a run. "
             f"The model's header lists those that no run sets (vsmooth, wrst, ron, rout, iwidth) with the source "
             f"of each value; vrst is VDDL/2 of the corner. Generated by tools/datasheet.py from {run_label(run)}.\n\n{fitted_parameters(run)}"]
    reason = pending.get("model", "")
    for name, title, plot in [
        ("linearity_sweep", "Capture error of the Verilog-A model's long amplitude sweep.", plot_model_sweep),
        ("spectrum", "Pulse-height spectrum from the model with the core's noise at hold applied.", plot_spectrum),
    ]:
        relative, _ = RECORDS[name]
        path = Path(records) / Path(relative).name
        png = f"{name}.png" if name != "linearity_sweep" else "model_linearity.png"
        if name in left_out:
            text = f"The figure from {relative} is left out, because that file is not made yet."
            if reason:
                text += f" signoff/pending says: {reason}."
            parts.append(text)
            continue
        count = plot(path, doc / png)
        notes = " ".join(note.rstrip(".") + "." for note in record_notes(path) if not note.startswith("generated by"))
        parts.append(caption(png, f"{title} {count} {'points' if name == 'linearity_sweep' else 'events'}. {notes}",
                             relative))
    return "\n\n".join(parts)


def once(folder, name):
    """The one value that a run.log prints under a figure name."""
    values = printed(Path(folder) / "run.log", name)
    if len(values) != 1:
        raise DatasheetError(f"{folder}/run.log prints {name} {len(values)} times, expected once")
    return values[0]


def figure_range(values, digits=3):
    low, high = min(values), max(values)
    if f"{low:.{digits}g}" == f"{high:.{digits}g}":
        return f"{low:.{digits}g}"
    return f"{low:.{digits}g} to {high:.{digits}g}"


def bench_folders(run, bench):
    """Run folders of one bench with their corner, in corner order."""
    found = {}
    for folder in sorted((Path(run) / "spec" / bench).glob("*/")):
        corner = corner_of(folder.name.replace("_", " "))
        if corner not in CORNERS:
            raise DatasheetError(f"{folder} names no corner")
        found.setdefault(corner, []).append(folder)
    if not found:
        raise DatasheetError(f"{run}: no run folder of bench {bench}")
    return [(corner, folder) for corner in CORNERS for folder in found.get(corner, [])]


def wake_text(run):
    """The wake-up step of normal operation, with the wake bench's READY time."""
    folders = bench_folders(run, "wake")
    ready = [once(folder, "ready_us") for _, folder in folders]
    corners = list(dict.fromkeys(corner for corner, _ in folders))
    return (f"READY rises {figure_range(ready, 4)} us after WAKE at {corner_words(corners)} "
            f"(wake bench in {run_label(run)}, {bench_view(run, 'wake')}).")


JUNCTION = re.compile(r"^p-well junction at 0\.6 V and 1\.7 V: (\S+) fF, (\S+) fF\s*$")


def junction_note(run):
    """The isolbox bench's junction capacitance on OUT, which neither netlist carries."""
    folders = bench_folders(run, "isolbox")
    values = []
    for _, folder in folders:
        lines = [JUNCTION.match(line) for line in (folder / "run.log").read_text().splitlines()
                 if line.startswith("p-well junction")]
        if len(lines) != 1 or lines[0] is None:
            raise DatasheetError(f"{folder}/run.log prints no single readable p-well junction line")
        try:
            values += [float(lines[0].group(1)), float(lines[0].group(2))]
        except ValueError as exc:
            raise DatasheetError(f"{folder}/run.log: the p-well junction is not a number") from exc
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise DatasheetError(f"{run}: a p-well junction capacitance is not a positive number")
    corners = list(dict.fromkeys(corner for corner, _ in folders))
    return (f"The follower's p-well junction from OUT to VDDA is {min(values):.0f} to {max(values):.0f} fF "
            f"by the kit's model, with OUT at 0.6 V and 1.7 V, at {corner_words(corners)} (isolbox bench). "
            f"It is in neither the schematic nor the extracted view, so no other figure here includes it.")


STEERING = re.compile(r"^steering move 0\.1 to 0\.5 us after the 1 V peak \(mV\): (\S+)\s*$")


def held_block(run):
    """Hold's move after the peak, from the feedthrough bench: the pair's steering charge before
    0.5 us, and the feedthrough from 0.5 us to 2.5 us and under a later pulse."""
    folders = bench_folders(run, "feedthrough")
    corners = list(dict.fromkeys(corner for corner, _ in folders))
    steering, feedthrough = [], []
    for _, folder in folders:
        lines = [STEERING.match(line) for line in (folder / "run.log").read_text().splitlines()
                 if line.startswith("steering move")]
        if len(lines) != 1 or lines[0] is None:
            raise DatasheetError(f"{folder}/run.log prints no single readable steering move line")
        try:
            steering.append(float(lines[0].group(1)))
        except ValueError as exc:
            raise DatasheetError(f"{folder}/run.log: the steering move is not a number") from exc
        values = printed(folder / "run.log", "feedthrough_mv")
        if len(values) != 4:
            raise DatasheetError(f"{folder}/run.log prints feedthrough_mv {len(values)} times, expected 4")
        feedthrough += [abs(value) for value in values]
    if not all(math.isfinite(value) for value in steering + feedthrough):
        raise DatasheetError(f"{run}: a steering or feedthrough figure is not finite")
    if not all(value < 0 for value in steering):
        raise DatasheetError(f"{run}: the steering move is not negative at every corner")
    low, high = sorted(steering, key=abs)[0], sorted(steering, key=abs)[-1]
    return (f"As a pulse turns over, the input pair steers its whole tail current to the fb device, whose "
            f"gate-source charge then leaves hold. Between 0.1 and 0.5 us after a 1 V peak at 1 us peaking "
            f"hold moves {low:.3g} to {high:.3g} mV at {corner_words(corners)} (feedthrough bench, "
            f"{bench_view(run, 'feedthrough')}). The move is over within 0.5 us of the peak, so it is part "
            f"of the capture error that the function, linearity and wake benches read 2.5 us after the peak, "
            f"and the capture error's budget gives it a line of its own. From 0.5 us to 2.5 us after that "
            f"peak, while IN returns to within 1 % of its baseline, and while a later 500 mV pulse passes "
            f"under the held level, hold and OUT referred to hold move by at most {max(feedthrough):.3g} mV "
            f"(feedthrough row).")


PEAK_WAVES = ["v(in)", "v(xdut.xanalog.hold)", "v(out)", "v(xdut.pf)", "v(peak)"]


def pulse_peaks(times, inputs, above=0.02):
    """Time of the highest point of each run of IN more than `above` over its first value."""
    return input_peaks(times, inputs, inputs[0] + above)


def plot_peak(run, path, corner="typical"):
    """IN, hold and OUT with pf and PEAK around the first and the last pulse of the function run."""
    folder = Path(run) / "spec" / "function" / corner
    waves = read_wrdata(folder / "function_waves.txt", ["time"] + PEAK_WAVES)
    peaks = pulse_peaks(waves["time"], waves["v(in)"])
    if len(peaks) < 2:
        raise DatasheetError(f"{folder}/function_waves.txt holds {len(peaks)} pulses, expected at least 2")
    figure, axes = plt.subplots(2, 2, figsize=(FIGURE_SIZE[0], FIGURE_SIZE[1] * 1.2), sharex="col",
                                gridspec_kw={"height_ratios": [3, 1.5]})
    for column, (peak, title) in enumerate([(peaks[0], "first pulse (50 mV)"), (peaks[-1], "last pulse (1 V)")]):
        window = [k for k, t in enumerate(waves["time"]) if peak - 1.2e-6 <= t <= peak + 2.6e-6]
        micro = [(waves["time"][k] - peak) * 1e6 for k in window]
        top, bottom = axes[0][column], axes[1][column]
        for name, label in [("v(in)", "IN"), ("v(xdut.xanalog.hold)", "hold"), ("v(out)", "OUT")]:
            top.plot(micro, [waves[name][k] for k in window], label=label, linewidth=1)
        for offset, (name, label) in enumerate([("v(xdut.pf)", "pf"), ("v(peak)", "PEAK")]):
            bottom.plot(micro, [waves[name][k] + 1.5 * offset for k in window], label=label, linewidth=1)
        top.set_title(title, fontsize=10)
        top.grid(True, alpha=0.3)
        bottom.grid(True, alpha=0.3)
        bottom.set_yticks([0.6, 2.1], ["pf", "PEAK"])
        bottom.set_xlabel("time after the input peak (us)")
    axes[0][0].set_ylabel("V")
    axes[0][0].legend(fontsize=8)
    save(figure, path)


def peak_block(run, doc):
    """PEAK's latency and the held value at PEAK, from the function runs, with their plot."""
    folders = bench_folders(run, "function")
    corners = list(dict.fromkeys(corner for corner, _ in folders))
    latency, error = [], []
    for _, folder in folders:
        for name, values, count in [("peak_latency_us", latency, 3), ("peak_hold_error_mv", error, 3)]:
            found = printed(folder / "run.log", name)
            if len(found) != count:
                raise DatasheetError(f"{folder}/run.log prints {name} {len(found)} times, expected {count}")
            values += found
    if not all(math.isfinite(value) and value > 0 for value in latency):
        raise DatasheetError(f"{run}: a PEAK latency is not a positive number")
    if not all(math.isfinite(value) and value >= 0 for value in error):
        raise DatasheetError(f"{run}: a held-value error at PEAK is not a number of at least 0")
    plot_peak(run, Path(doc) / "peak.png")
    view = bench_view(run, "function")
    text = (f"PEAK rises {figure_range(latency)} us after the input's peak for 50 mV, 500 mV and 1 V pulses at "
            f"1 us peaking, and OUT at PEAK's rise lies within {max(error):.3g} mV of OUT 2.5 us after the peak, "
            f"at {corner_words(corners)} (function bench, {view}).")
    return "\n\n".join([text, caption("peak.png", f"IN, hold and OUT with pf and PEAK around the first and the "
                                                 f"last pulse of the function bench at the typical corner, {view}.",
                                        run_label(run))])


def reset_lift_block(run):
    """Hold above VBASE while reset is closed and IN stands high, from the reset_lift bench."""
    folders = bench_folders(run, "reset_lift")
    corners = list(dict.fromkeys(corner for corner, _ in folders))
    lift = [once(folder, "reset_lift_mv") for _, folder in folders]
    current = [once(folder, "reset_current_ua") for _, folder in folders]
    rest_current = [once(folder, "rest_current_na") for _, folder in folders]
    rest = []
    for _, folder in folders:
        values = printed(folder / "run.log", "rest_lift_mv")
        if len(values) != 3:
            raise DatasheetError(f"{folder}/run.log prints rest_lift_mv {len(values)} times, expected 3")
        rest += values
    for name, values in [("reset_lift_mv", lift), ("reset_current_ua", current), ("rest_current_na", rest_current)]:
        if not all(value > 0 for value in values):
            raise DatasheetError(f"{run}: {name} is not positive at every corner")
    return (f"With reset closed and IN at 2.3 V, the OTA steers its whole tail current through the rectifier "
            f"into the reset switch: {figure_range(current)} uA, which lifts hold {figure_range(lift)} mV above "
            f"VBASE at {corner_words(corners)} (reset_lift bench, {bench_view(run, 'reset_lift')}). "
            f"The lift is gone once IN is back. With IN at the baseline, before the pulse and "
            f"0.5 us after its return alike, {figure_range(rest_current)} nA still flows and hold sits "
            f"{figure_range(rest)} mV above VBASE, because the loop's static error would set hold a few "
            f"millivolts above IN.\n\n"
            f"The lift does not reach the ADC. Reset is closed only in BIAS, SETTLE and CLEAR, and the ADC "
            f"converts only in READY, with reset open. When reset opens while a pulse is still up, hold is "
            f"below IN, so the loop charges it to the rest of that pulse as it would from VBASE.")


def left_out_note(left_out):
    lines = []
    for name in left_out:
        if name in RECORDS:
            continue
        lines.append(f"The rows of configuration {name} are left out, because no run of it was given.")
    return "\n".join(lines)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", nargs="+", default=[],
                        help="whole signoff runs, one a configuration (build/signoff/NAME)")
    parser.add_argument("--plot-runs", nargs="*", default=[],
                        help="single-bench runs (build/signoff/peakhold.sim.BENCH) to read in place of the whole "
                             "run's, and for benches that no row runs")
    parser.add_argument("--records", default="records")
    parser.add_argument("--leave-out", nargs="*", default=[],
                        help="inputs not made yet: linearity_sweep, spectrum or a configuration's name")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--blocks", nargs="+", choices=list(BLOCKS), default=[],
                        help="regenerate only these blocks; wake, reset_lift, held and cells need no whole run")
    return parser.parse_args(argv)


BLOCKS = {
    "wake": ["datasheet", "readme"],
    "results": ["datasheet", "readme"],
    "plots": ["datasheet"],
    "reset_lift": ["datasheet"],
    "held": ["datasheet"],
    "peak": ["datasheet"],
    "model": ["datasheet"],
    "pending": ["datasheet"],
    "cells": ["readme"],
}
# blocks that read the whole runs of every configuration
WHOLE_RUN_BLOCKS = {"results", "plots", "model", "pending"}


def read_runs(args, names):
    runs = {}
    for run in args.runs:
        run = Path(run)
        if not run.is_dir():
            raise DatasheetError(f"no run folder {run}")
        name = run.name.split(".", 1)[0]
        if name not in names:
            raise DatasheetError(f"{run} is a run of {name}, which has no configuration in {args.signoff}")
        if name in runs:
            raise DatasheetError(f"two runs of {name}: {runs[name]} and {run}")
        if name in args.leave_out:
            raise DatasheetError(f"{run} is a run of {name}, which is also to be left out")
        runs[name] = run
    for name in names:
        if name not in runs and name not in args.leave_out:
            raise DatasheetError(f"no run of configuration {name}; give one or leave it out")
    if "peakhold" not in runs:
        raise DatasheetError("the plots need a run of peakhold")
    return runs


def main(argv=None):
    args = parse_arguments(argv)
    signoff = Path(args.signoff)
    names = sorted(path.name.removesuffix(".toml") for path in signoff.glob("*.toml")
                   if not path.name.endswith(".limits.toml"))
    if not names:
        raise DatasheetError(f"no configurations in {signoff}")
    for name in args.leave_out:
        if name not in RECORDS and name not in names:
            raise DatasheetError(f"cannot leave out {name}: it is neither a records file nor a configuration")
    chosen = args.blocks or list(BLOCKS)
    whole = bool(WHOLE_RUN_BLOCKS & set(chosen))
    if whole and not args.runs:
        raise DatasheetError(f"blocks {', '.join(sorted(WHOLE_RUN_BLOCKS & set(chosen)))} need --runs")
    runs = read_runs(args, names) if whole or args.runs else {}

    plot_runs = {}
    for run in args.plot_runs:
        run = Path(run)
        match = re.fullmatch(r"peakhold\.sim\.(\w+)", run.name)
        if not match or not run.is_dir():
            raise DatasheetError(f"{run} is not a folder of one peakhold bench (peakhold.sim.BENCH)")
        plot_runs[match.group(1)] = run

    def source(bench):
        if bench in plot_runs:
            return plot_runs[bench]
        if "peakhold" not in runs:
            raise DatasheetError(f"no run of bench {bench}: give a whole run or build/signoff/peakhold.sim.{bench}")
        return runs["peakhold"]

    doc = Path(args.doc)
    texts = {}
    if "wake" in chosen:
        wake = wake_text(source("wake"))
        texts["wake"] = {"readme": wake,
                         "datasheet": f"- The channel raises WAKE. {wake} The bias has settled by then, and "
                                      f"reset opens on the clock edge that raises READY."}
    if "reset_lift" in chosen:
        lift = reset_lift_block(source("reset_lift"))
        texts["reset_lift"] = {"datasheet": f"{lift}\n\n*Generated by tools/datasheet.py from "
                                            f"{run_label(source('reset_lift'))}.*"}
    if "held" in chosen:
        held = held_block(source("feedthrough"))
        texts["held"] = {"datasheet": f"{held}\n\n*Generated by tools/datasheet.py from "
                                      f"{run_label(source('feedthrough'))}.*"}
    if "peak" in chosen:
        texts["peak"] = {"datasheet": peak_block(source("function"), doc)}
    if "cells" in chosen:
        texts["cells"] = {"readme": cells_table(ROOT / "build/gds")}

    rows = []
    if whole:
        pending = read_pending(signoff / "pending")
        order = ["peakhold"] + [name for name in names if name != "peakhold"]
        for name in order:
            config = read_config(signoff / f"{name}.toml")
            rows += config_rows(config, runs.get(name), pending)
        sources = ", ".join(run_label(runs[name]) for name in order if name in runs)
        note = "\n\n".join(part for part in [junction_note(source("isolbox")), left_out_note(args.leave_out)]
                            if part)
        results = f"Generated by tools/datasheet.py from {sources}.\n\n{results_table(rows)}"
        described = f"Generated by tools/datasheet.py from {sources}.\n\n{results_table(rows, describe=True)}"
        if note:
            results += f"\n\n{note}"
            described += f"\n\n{note}"
        texts["results"] = {"readme": results, "datasheet": described}
        texts["plots"] = {"datasheet": plots_block(runs, plot_runs, doc)}
        texts["model"] = {"datasheet": model_block(args.records, args.leave_out, pending, doc, runs["peakhold"])}
        texts["pending"] = {"datasheet": pending_list(pending, rows)}

    for target, path in [("datasheet", args.datasheet), ("readme", args.readme)]:
        blocks = {name: text[target] for name, text in texts.items() if name in chosen and target in text}
        if blocks:
            update_file(path, blocks)
    for row in rows:
        print(f"{row['key']}: {' / '.join(row['cells'][corner] or '-' for corner in CORNERS)} {row['status']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        sys.exit(1)
