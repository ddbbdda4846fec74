import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import inl  # noqa: E402

DECKS = ROOT / "model" / "decks"
FIXTURE = ROOT / "benches" / "include" / "fixture.spice"
OSDI = ROOT / "build" / "model" / "peakhold.osdi"
RUN_LIMIT_S = 1800

BASELINE = 1.3
AMPLITUDES_MV = [50, 100, 200, 400, 600, 800, 1000]
FIRST_US = 1.6
CYCLE_US = 5.5
SAMPLE_DELAY_US = 2.2

NUMBER = r"([-+0-9.eE]+)"
STATIC = re.compile(rf"^static {NUMBER} {NUMBER} {NUMBER}\s*$")
HELD = re.compile(rf"^held {NUMBER} {NUMBER} {NUMBER}\s*$")
LIMIT = re.compile(rf"^limit {NUMBER}\s*$")
LOOP = re.compile(rf"^loop {NUMBER} {NUMBER}\s*$")
DROOP = re.compile(rf"^droop {NUMBER} {NUMBER}\s*$")


class FitError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError as exc:
        raise FitError(f"{what}: {text!r} is not a number") from exc
    if not math.isfinite(value):
        raise FitError(f"{what}: {text!r} is not finite")
    return value


def lines_of(log, pattern, count, what):
    found = [match.groups() for match in map(pattern.match, log.splitlines()) if match]
    if len(found) != count:
        raise FitError(f"{what}: {len(found)} result lines, expected {count}")
    return [tuple(number(field, what) for field in groups) for groups in found]


# PARSERS

def read_static(log):
    """(input level, charging current, in minus hold) for each operating point."""
    return lines_of(log, STATIC, 4, "static transfer")


def read_held(log):
    """[(hold level, leakage out of hold, out)], and the rectifier's current limit."""
    held = lines_of(log, HELD, 2, "held state")
    (limit,), = lines_of(log, LIMIT, 1, "current limit")
    return held, limit


def read_loop(log):
    """Crossover frequency in Hz and phase margin in degrees."""
    (crossover, margin), = lines_of(log, LOOP, 1, "loop gain")
    return crossover, margin


def read_droop(log):
    """Rates of OUT in V/s after the 50 mV and the 1 V capture."""
    (small, large), = lines_of(log, DROOP, 1, "droop")
    return small, large


# FITS

def fit_static(points, limit):
    """gain, offset and gm of hold = gain * (in - vbase) + vbase + offset - drive / gm.

    The drive is the charging current before the tanh limit of the model, so the same
    current law that the model uses is inverted here."""
    if limit <= 0:
        raise FitError(f"current limit {limit:g} A is not positive")
    rows, targets = [], []
    for level, current, error in points:
        if not 0 < current < limit:
            raise FitError(f"charging current {current:g} A is outside (0, {limit:g})")
        drive = limit * math.atanh(current / limit)
        # error = drive / gm + (1 - gain) * (level - vbase) - offset
        rows.append((drive, level - BASELINE, -1.0))
        targets.append(error)
    solution = least_squares(rows, targets)
    inverse_gm, gain_loss, offset = solution
    if inverse_gm <= 0:
        raise FitError(f"transconductance from the static runs is not positive (1/gm = {inverse_gm:g})")
    return 1.0 - gain_loss, offset, 1.0 / inverse_gm


def least_squares(rows, targets):
    """Solve the normal equations of a small overdetermined system."""
    size = len(rows[0])
    if len(rows) < size:
        raise FitError(f"{len(rows)} points for {size} unknowns")
    matrix = [[sum(r[i] * r[j] for r in rows) for j in range(size)] for i in range(size)]
    vector = [sum(r[i] * t for r, t in zip(rows, targets)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise FitError("the static points do not fix every parameter")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
                vector[row] -= factor * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


def fit_held(held):
    """leak, gleak, fgain and foffset from two held levels."""
    (level_a, leak_a, out_a), (level_b, leak_b, out_b) = held
    if level_b == level_a:
        raise FitError("the held levels are equal")
    gleak = (leak_b - leak_a) / (level_b - level_a)
    leak = leak_a - gleak * (level_a - BASELINE)
    fgain = (out_b - out_a) / (level_b - level_a)
    if not 0.5 < fgain < 1.5:
        raise FitError(f"follower gain {fgain:.4g} is not near 1")
    foffset = out_a - fgain * level_a
    return leak, gleak, fgain, foffset


def fit_bandwidth(crossover, margin):
    """The loop's bandwidth is its crossover, taken only from a loop that is stable there."""
    if not 0 < margin < 180:
        raise FitError(f"phase margin {margin:g} deg: the loop is not stable")
    if crossover <= 0:
        raise FitError(f"crossover {crossover:g} Hz is not positive")
    return crossover


# CAPTURES

def schedule():
    return [(amplitude, (FIRST_US + CYCLE_US * k) * 1e-6, (FIRST_US + CYCLE_US * k + SAMPLE_DELAY_US) * 1e-6)
            for k, amplitude in enumerate(AMPLITUDES_MV)]


def held_outputs(waves_path):
    try:
        waves = inl.read_waves(waves_path, ["v(in)", "v(out)"])
        points = inl.captures(schedule(), waves, "v(in)", ["v(out)"])
    except (OSError, inl.InlError) as exc:
        raise FitError(f"captures: {exc}") from exc
    return [(amplitude, peak, held["v(out)"]) for amplitude, peak, held in points]


def agreement_mv(transistors, model):
    """Largest difference of the held OUT, model against transistors, on the same input peaks."""
    if [p[0] for p in transistors] != [p[0] for p in model]:
        raise FitError("the two runs hold different amplitude sets")
    worst = 0.0
    for (amplitude, peak_t, out_t), (_, peak_m, out_m) in zip(transistors, model):
        # the same stimulus drives both, so the peaks must agree as well
        if abs(peak_t - peak_m) > 1e-4:
            raise FitError(f"{amplitude:g} mV input peaks differ by {(peak_t - peak_m) * 1e3:.3f} mV")
        worst = max(worst, abs(out_m - out_t) * 1000.0)
    return worst


# RUNS

def compose(folder, name, parts, header, netlist):
    # signoff's .spiceinit (SPICE_USERINIT_DIR) loads the kit's OSDI models and ours
    lines = [f"* model fit: {name}", f".include {header}", f".include {netlist}", f".include {FIXTURE}"]
    lines += [f".include {part}" for part in parts]
    lines.append(".end")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(folder, deck):
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired as exc:
        raise FitError(f"{deck.name} ran over {RUN_LIMIT_S} s") from exc
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    if result.returncode != 0:
        raise FitError(f"{deck.name}: ngspice exit {result.returncode}")
    for line in log.splitlines():
        if re.search(r"\berror\b|timestep too small|singular matrix", line, re.IGNORECASE):
            raise FitError(f"{deck.name}: {line.strip()}")
    return log


def write_params(folder, params):
    text = ".model peakhold_fit peakhold\n" + "".join(f"+ {name}={value:.9g}\n" for name, value in params.items())
    (folder / "model_params.sp").write_text(text)


def fit(folder, header, netlist, vddl):
    static_log = simulate(folder, compose(folder, "static", [DECKS / "static.sp"], header, netlist))
    held_log = simulate(folder, compose(folder, "held", [DECKS / "hold.sp"], header, netlist))
    loop_log = simulate(folder, compose(folder, "loop", [DECKS / "loop.sp"], header, netlist))

    held, limit = read_held(held_log)
    gain, offset, gm = fit_static(read_static(static_log), limit)
    leak, gleak, fgain, foffset = fit_held(held)
    crossover, margin = read_loop(loop_log)
    fbw = fit_bandwidth(crossover, margin)
    return {"gain": gain, "offset": offset, "gm": gm, "imax": limit, "fbw": fbw,
            "leak": leak, "gleak": gleak, "fgain": fgain, "foffset": foffset, "vrst": vddl / 2}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError) as exc:
        print(f"fit: signoff's environment is incomplete ({exc})", file=sys.stderr)
        return 1
    if not OSDI.is_file():
        print(f"fit: {OSDI} is not built (make model)", file=sys.stderr)
        return 1

    try:
        params = fit(folder, header, netlist, vddl)
        write_params(folder, params)
        simulate(folder, compose(folder, "capture_transistors",
                                 [DECKS / "capture.sp", DECKS / "dut_transistors.sp"], header, netlist))
        transistors = held_outputs(folder / "capture_waves.txt")
        (folder / "capture_waves.txt").rename(folder / "capture_transistors.txt")
        simulate(folder, compose(folder, "capture_model",
                                 [DECKS / "capture.sp", DECKS / "dut_model.sp"], header, netlist))
        model = held_outputs(folder / "capture_waves.txt")
        (folder / "capture_waves.txt").rename(folder / "capture_model.txt")
        agreement = agreement_mv(transistors, model)
        droop = read_droop(simulate(folder, compose(folder, "droop_model",
                                                    [DECKS / "droop.sp", DECKS / "dut_model.sp"], header, netlist)))
    except FitError as exc:
        print(f"fit: {exc}", file=sys.stderr)
        return 1

    for name, value in params.items():
        print(f"fitted {name} = {value:.6g}")
    for (amplitude, peak, out_t), (_, _, out_m) in zip(transistors, model):
        print(f"capture {amplitude:g} mV: input peak {peak:.6f} V, out {out_t:.6f} V on transistors, "
              f"{out_m:.6f} V on the model")
    print(f"agreement_mv = {agreement:.4f}")
    for rate in droop:
        print(f"droop_uv_per_us = {rate:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
