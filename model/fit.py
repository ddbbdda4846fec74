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
# OPERATING POINT
# gm, the pole and the static transfer are all taken at this charging current. It is the current
# at the turn-over of a 1 V pulse at 1 us peaking (C * 4 A / tp^2 * C / gm, about 0.34 uA), where
# the pole sets the overshoot; the pole moves from 6.4 MHz at 0.1 uA to 10 MHz at 0.3 uA (typical).
CHARGING_A = 0.3e-6

# CAPTURE TIMING
# One pulse every 5.5 us. Each is read 2.5 us after its input peak, where the channel's ADC reads,
# then reset closes for 0.5 us, and the next pulse starts 1.4 us after reset opens.
FIRST_US = 1.6
CYCLE_US = 5.5
RELEASE_US = 1.1
READ_AFTER_PEAK_US = 2.5
# parameters that fit.py writes from the corner rather than from a run
SET_FROM_CORNER = {"vrst": "VDDL/2, the middle of rst's swing"}
RESET_AFTER_READ_US = 0.1
RESET_WIDTH_US = 0.5
PEAKING_US = 1.0
SHORT_PEAKING_US = 0.5

AMPLITUDES_MV = [50, 100, 200, 400, 500, 600, 800, 1000]
SHORT_AMPLITUDE_MV = 500

# STEERING CHARGE
# Fitted from the move of hold between these times after the peak, at these amplitudes.
STEER_FROM_US, STEER_TO_US = 0.1, 0.5
STEER_SMALL_MV, STEER_LARGE_MV = 50, 1000
STEER_PROBE_C = 4e-15
STEER_MISFIT_V = 0.05e-3   # small pulse's move left unmatched at the closest width
STEER_WIDTHS_V = [0.005, 0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.15, 0.2, 0.3]

CHOLD_TOLERANCE = 0.10
STATIC_MISFIT_V = 0.3e-3

NUMBER = r"(\S+)"
STATIC = re.compile(rf"^static {NUMBER} {NUMBER}\s*$")
HELD = re.compile(rf"^held {NUMBER} {NUMBER} {NUMBER}\s*$")
LIMIT = re.compile(rf"^limit {NUMBER}\s*$")
CAPACITANCE = re.compile(rf"^capacitance {NUMBER} {NUMBER}\s*$")
DROOP = re.compile(rf"^droop {NUMBER} {NUMBER}\s*$")
FLAG = re.compile(rf"^flag threshold {NUMBER}\s*$")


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


# LOG PARSERS

def read_static(log):
    """(input level, in minus hold) at each of the three levels."""
    return lines_of(log, STATIC, 3, "static transfer")


def read_held(log):
    """[(hold level, leakage out of hold, out)], and the rectifier's current limit."""
    held = lines_of(log, HELD, 2, "held state")
    (limit,), = lines_of(log, LIMIT, 1, "current limit")
    return held, limit


def read_capacitance(log):
    """Capacitance at hold over its held range, and that of one array unit, in F."""
    (hold, unit), = lines_of(log, CAPACITANCE, 1, "capacitance")
    if hold <= 0 or unit <= 0:
        raise FitError(f"capacitance: {hold:g} F at hold, {unit:g} F a unit, expected both positive")
    return hold, unit


def read_flag(log):
    """Charging current in A at which the flag's restoring stage falls."""
    (threshold,), = lines_of(log, FLAG, 1, "flag threshold")
    if not 1e-9 <= threshold <= 1e-6:
        raise FitError(f"flag threshold: {threshold:g} A, expected between 1 nA and 1 uA")
    return threshold


def read_droop(log):
    """Rates of OUT in V/s after the 50 mV and the 1 V capture."""
    (small, large), = lines_of(log, DROOP, 1, "droop")
    return small, large


def read_response(path):
    """Frequency and complex transfer from the gain deck's wrdata file."""
    try:
        table = read_columns(path, ["frequency", "gain_re", "gain_im"])
    except OSError as exc:
        raise FitError(f"gain response: cannot read {path}: {exc.strerror}") from exc
    return [(f, complex(re_, im)) for f, re_, im in zip(table["frequency"], table["gain_re"], table["gain_im"])]


def read_columns(path, names):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise FitError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise FitError(f"{path} lacks {', '.join(missing)}")
    table = {name: [] for name in names}
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise FitError(f"{path} line {line_number} has {len(fields)} fields, expected {len(header)}")
        for name in names:
            table[name].append(number(fields[header.index(name)], f"{path} line {line_number}"))
    if len(table[names[0]]) < 2:
        raise FitError(f"{path} holds fewer than two points")
    return table


# NETLIST READERS

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
# a value with an optional scale and an optional F for farad, as Magic and the kit write them
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


def spice_number(text, what):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise FitError(f"{what}: {text!r} is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def subckt(text, cell):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports, body, inside = None, [], False
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            if ports is not None:
                raise FitError(f"the netlist defines {cell} twice")
            ports, inside = fields[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and not keyword.startswith("*"):
            body.append(fields)
    if ports is None:
        raise FitError(f"the netlist has no subcircuit {cell}")
    if inside:
        raise FitError(f"subcircuit {cell} has no .ends")
    return ports, body


def nets_of(ports, body):
    nets = set(ports)
    for fields in body:
        kind = fields[0][0].lower()
        if kind == "c":
            nets.update(fields[1:3])
        elif kind in "xm":
            nodes = [field for field in fields[1:] if "=" not in field]
            nets.update(nodes[:-1])
    return nets


def capacitors(body, cell):
    found = []
    for fields in body:
        if fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise FitError(f"{cell}: capacitor line {' '.join(fields)!r} is incomplete")
        found.append((fields[1], fields[2], spice_number(fields[3], f"{cell} {fields[0]}")))
    return found


def need_nets(ports, body, cell, nets):
    known = nets_of(ports, body)
    missing = [net for net in nets if net not in known]
    if missing:
        raise FitError(f"{cell} has no net {', '.join(missing)}")


def coupling(text, cell, net, others):
    """Sum of the capacitors between net and any of others, in either node order."""
    ports, body = subckt(text, cell)
    need_nets(ports, body, cell, [net] + list(others))
    return sum(value for a, b, value in capacitors(body, cell)
               if (a == net and b in others) or (b == net and a in others))


def wiring(text, cell, nets):
    """Sum of the capacitors from the joined nets to every other net."""
    ports, body = subckt(text, cell)
    need_nets(ports, body, cell, nets)
    return sum(value for a, b, value in capacitors(body, cell) if (a in nets) != (b in nets))


def array_units(text, cell, nets, model="cap_cmim"):
    """(w, l) in metres of every capacitor instance with one plate on the joined nets."""
    ports, body = subckt(text, cell)
    need_nets(ports, body, cell, nets)
    units = []
    for fields in body:
        if fields[0][0].lower() != "x":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if not nodes or nodes[-1] != model:
            continue
        if len(nodes) != 3:
            raise FitError(f"{cell}: {fields[0]} has {len(nodes) - 1} pins, expected 2")
        if (nodes[0] in nets) == (nodes[1] in nets):
            continue
        sizes = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        if "w" not in sizes or "l" not in sizes:
            raise FitError(f"{cell}: {fields[0]} gives no w and l")
        units.append((spice_number(sizes["w"], f"{cell} {fields[0]} w"),
                      spice_number(sizes["l"], f"{cell} {fields[0]} l")))
    if not units:
        raise FitError(f"{cell}: no {model} on {', '.join(nets)}")
    return units


# FITS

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
            raise FitError("the points do not fix every parameter")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
                vector[row] -= factor * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


def fit_response(response):
    """gm at the lowest frequency and the frequency at which the phase has fallen by 45 degrees."""
    if len(response) < 2 or any(b[0] <= a[0] for a, b in zip(response, response[1:])):
        raise FitError("gain response: frequencies do not rise")
    low = response[0][1]
    if low.real <= 0 or abs(math.degrees(math.atan2(low.imag, low.real))) > 1.0:
        raise FitError(f"gain response: {low:.4g} A/V at {response[0][0]:g} Hz is not a flat positive gain")
    gm = abs(low)
    previous = None
    for frequency, value in response:
        phase = math.degrees(math.atan2(value.imag, value.real))
        if phase <= -45.0:
            if previous is None:
                break
            f0, p0 = previous
            share = (-45.0 - p0) / (phase - p0)
            fbw = math.exp(math.log(f0) + share * (math.log(frequency) - math.log(f0)))
            return gm, fbw
        previous = (frequency, phase)
    raise FitError("gain response: the phase never falls by 45 degrees")


def drive_of(current, limit):
    if limit <= 0:
        raise FitError(f"current limit {limit:g} A is not positive")
    if not 0 < current < limit:
        raise FitError(f"charging current {current:g} A is outside (0, {limit:g})")
    return limit * math.atanh(current / limit)


def fit_static(points, gm, current, limit):
    """gain, offset and the largest misfit of hold = gain * (in - vbase) + vbase + offset - drive / gm.

    gm and the current come from the gain deck's operating point; the misfit is the largest
    residual in volts, and a static transfer that a straight line does not hold is refused."""
    lag = drive_of(current, limit) / gm
    rows, targets = [], []
    for level, error in points:
        # error - lag = (1 - gain) * (level - vbase) - offset
        rows.append((level - BASELINE, -1.0))
        targets.append(error - lag)
    gain_loss, offset = least_squares(rows, targets)
    misfit = max(abs(gain_loss * row[0] - offset - target) for row, target in zip(rows, targets))
    if misfit > STATIC_MISFIT_V:
        raise FitError(f"static transfer: {misfit * 1e3:.3f} mV off a straight line, more than "
                       f"{STATIC_MISFIT_V * 1e3:g} mV")
    return 1.0 - gain_loss, offset, misfit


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


def check_chold(measured, drawn):
    """The measured capacitance at hold must lie within CHOLD_TOLERANCE of the drawn array plus wiring."""
    if drawn <= 0:
        raise FitError(f"drawn hold capacitance {drawn:g} F is not positive")
    if abs(measured / drawn - 1.0) > CHOLD_TOLERANCE:
        raise FitError(f"chold {measured * 1e12:.4g} pF is {(measured / drawn - 1) * 100:+.1f} % off the drawn "
                       f"array and hold net, {drawn * 1e12:.4g} pF")
    return measured


def fit_steering(targets, base, probes, probe_charge):
    """qsteer and wsteer from the move of hold at a small and a large amplitude.

    targets, base: (small, large) moves of hold in V on the transistors and on the model without
    steering charge. probes: [(width, (small, large))], the model's moves with probe_charge at each
    width, widths rising. The model's move is taken as linear in the charge at each width; the width
    is the one whose ratio of small to large move matches the transistors'."""
    if len(probes) < 2 or any(b[0] <= a[0] for a, b in zip(probes, probes[1:])):
        raise FitError("steering: the probe widths do not rise")
    need_small, need_large = targets[0] - base[0], targets[1] - base[1]
    if need_large >= 0:
        raise FitError(f"steering: the large pulse's hold moves {need_large * 1e3:+.3f} mV beyond the model "
                       f"without steering, so no charge leaves hold")
    candidates = []
    for width, (small, large) in probes:
        per_small = (small - base[0]) / probe_charge
        per_large = (large - base[1]) / probe_charge
        # A step so narrow that the large pulse has crossed it before the window opens moves
        # nothing there, and no finite charge would do.
        if per_large >= 0:
            continue
        charge = need_large / per_large
        candidates.append((width, charge, charge * per_small - need_small))
    for (w0, q0, r0), (w1, q1, r1) in zip(candidates, candidates[1:]):
        if r0 == 0:
            return q0, w0
        if (r0 < 0) != (r1 < 0):
            share = r0 / (r0 - r1)
            width = math.exp(math.log(w0) + share * (math.log(w1) - math.log(w0)))
            return q0 + share * (q1 - q0), width
    if candidates[-1][2] == 0:
        return candidates[-1][1], candidates[-1][0]
    # Where the transistors' small move lies just beyond the widest probe's, the step is nearly
    # linear there; the closest width serves if it misses the small move by little.
    if candidates:
        width, charge, misfit = min(candidates, key=lambda candidate: abs(candidate[2]))
        if abs(misfit) <= STEER_MISFIT_V:
            return charge, width
    raise FitError(f"steering: no width from {probes[0][0] * 1e3:g} to {probes[-1][0] * 1e3:g} mV gives the "
                   f"transistors' moves, {targets[0] * 1e3:+.3f} mV at the small and {targets[1] * 1e3:+.3f} mV "
                   f"at the large pulse")


# CAPTURES

def pulses():
    """(amplitude in mV, peaking time in us) of the agreement set, in the order of the deck."""
    return [(amplitude, PEAKING_US) for amplitude in AMPLITUDES_MV] + [(SHORT_AMPLITUDE_MV, SHORT_PEAKING_US)]


def schedule(train):
    """(amplitude in mV, pulse start in s, read time in s) of each pulse."""
    result = []
    for k, (amplitude, peaking) in enumerate(train):
        start = FIRST_US + CYCLE_US * k
        result.append((amplitude, start * 1e-6, (start + peaking + READ_AFTER_PEAK_US) * 1e-6))
    return result


def pulse_deck(folder, name, includes, train, dut, probes):
    """A deck of one pulse a cycle through 2 kOhm, reset closed after each read, with the given DUT lines."""
    terms, points = [], ["0 {vddl}", f"{RELEASE_US}u {{vddl}}", f"{RELEASE_US + 0.001:.3f}u 0"]
    for (amplitude, peaking), (_, start, read) in zip(train, schedule(train)):
        terms.append(f"{amplitude / 1000.0:.6f} * shaped(time, {start * 1e6:.3f}u, {peaking:g}u)")
        close = read * 1e6 + RESET_AFTER_READ_US
        points += [f"{close:.3f}u 0", f"{close + 0.001:.3f}u {{vddl}}",
                   f"{close + RESET_WIDTH_US:.3f}u {{vddl}}", f"{close + RESET_WIDTH_US + 0.001:.3f}u 0"]
    end = FIRST_US + CYCLE_US * len(train)
    lines = [f"* model fit: {name}"] + [f".include {path}" for path in includes] + [
        "vdda vdda 0 {vdd}", "vddl vddl 0 {vddl}", "vbase vbase 0 1.3",
        "vsleep sleep_src 0 0", "rsleep sleep_src sleep_in 200",
        "vrst rst_src 0 pwl(" + " ".join(points) + ")", "rrst rst_src rst_in 200",
        "bpulse in_src 0 v = 1.3 + " + " + ".join(terms)] + dut + [
        ".control", "set num_threads=1", "save " + " ".join(probes),
        f"tran 5n {end:.3f}u 0 5n", "set wr_singlescale", "set wr_vecnames",
        "wrdata waves.txt " + " ".join(probes), ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


LOADS = ["rin in_src in 2k", "xadc out 0 adc_load"]


def transistor_dut():
    return LOADS + ["xibias ibias ibias_mirror", "xdut vdda vddl 0 ibias vbase in out sleep_in rst_in pf analog",
                     "cpf pf 0 5f"]


def model_dut(params_file):
    return ["ndut in hold out vbase rst_in 0 chg peakhold_fit", f".include {params_file}"]


def run_captures(folder, name, includes, train, dut, inputs, holds, outs):
    """Run a pulse deck and return its saved vectors by name, with the time scale."""
    deck = pulse_deck(folder, name, includes, train, dut, sorted(set(inputs + holds + outs)))
    simulate(folder, deck)
    waves_path = folder / "waves.txt"
    try:
        waves = inl.read_waves(waves_path, sorted(set(inputs + holds + outs)))
    except (OSError, inl.InlError) as exc:
        raise FitError(f"{name}: {exc}") from exc
    waves_path.rename(folder / f"{name}_waves.txt")
    return waves


def captures_of(waves, train, input_name, hold_name, out_name):
    """[(amplitude, input peak, hold, out)] at each read time of the train."""
    try:
        points = inl.captures(schedule(train), waves, input_name, [hold_name, out_name])
    except inl.InlError as exc:
        raise FitError(f"captures: {exc}") from exc
    return [(amplitude, peak, held[hold_name], held[out_name]) for amplitude, peak, held in points]


def hold_moves(waves, train, input_name, hold_name, amplitudes):
    """Move of hold from STEER_FROM_US to STEER_TO_US after the input peak of each named amplitude."""
    moves = []
    for amplitude in amplitudes:
        matches = [(start, read) for (a, start, read) in schedule(train) if a == amplitude]
        if len(matches) != 1:
            raise FitError(f"steering: {len(matches)} pulses of {amplitude:g} mV in the train, expected 1")
        start, read = matches[0]
        times = waves["time"]
        window = [(t, v) for t, v in zip(times, waves[input_name]) if start <= t <= read]
        if not window:
            raise FitError(f"steering: no points in the {amplitude:g} mV window")
        peak_time = max(window, key=lambda point: point[1])[0]
        try:
            early = inl.value_at(times, waves[hold_name], peak_time + STEER_FROM_US * 1e-6)
            late = inl.value_at(times, waves[hold_name], peak_time + STEER_TO_US * 1e-6)
        except inl.InlError as exc:
            raise FitError(f"steering: {exc}") from exc
        moves.append(late - early)
    return tuple(moves)


def flag_falls(waves, train, input_name, flag_name, level, amplitudes):
    """Time in s from each named pulse's input peak to the flag's first fall through level."""
    falls = []
    times = waves["time"]
    for amplitude in amplitudes:
        matches = [(start, read) for (a, start, read) in schedule(train) if a == amplitude]
        if len(matches) != 1:
            raise FitError(f"flag: {len(matches)} pulses of {amplitude:g} mV in the train, expected 1")
        start, read = matches[0]
        window = [(t, v) for t, v in zip(times, waves[input_name]) if start <= t <= read]
        if not window:
            raise FitError(f"flag: no points in the {amplitude:g} mV window")
        peak_time = max(window, key=lambda point: point[1])[0]
        flag = [(t, v) for t, v in zip(times, waves[flag_name]) if start <= t <= read]
        high = [k for k, (_, v) in enumerate(flag) if v > level]
        if not high:
            raise FitError(f"flag: {flag_name} never rises through {level:g} V on the {amplitude:g} mV pulse")
        fall = next((k for k in range(high[0] + 1, len(flag)) if flag[k][1] <= level), None)
        if fall is None:
            raise FitError(f"flag: {flag_name} does not fall after the {amplitude:g} mV pulse")
        (t0, v0), (t1, v1) = flag[fall - 1], flag[fall]
        falls.append(t0 + (v0 - level) / (v0 - v1) * (t1 - t0) - peak_time)
    return falls


def agreement_mv(transistors, model):
    """Largest difference of the held OUT, model against transistors, on the same input peaks."""
    if [p[0] for p in transistors] != [p[0] for p in model]:
        raise FitError("the two runs hold different amplitude sets")
    worst = 0.0
    for (amplitude, peak_t, *_, out_t), (_, peak_m, *_, out_m) in zip(transistors, model):
        # the same stimulus drives both, so the peaks must agree as well
        if abs(peak_t - peak_m) > 1e-4:
            raise FitError(f"{amplitude:g} mV input peaks differ by {(peak_t - peak_m) * 1e3:.3f} mV")
        worst = max(worst, abs(out_m - out_t) * 1000.0)
    return worst


def short_shift_mv(points):
    """Held value of the short-peaking pulse minus that of the same amplitude at 1 us, in mV."""
    same = [p for p in points if p[0] == SHORT_AMPLITUDE_MV]
    if len(same) != 2:
        raise FitError(f"{len(same)} captures of {SHORT_AMPLITUDE_MV} mV, expected one at each peaking time")
    return (same[1][2] - same[0][2]) * 1000.0


# RUNS

def compose(folder, name, parts, header, netlist, params=None, extra=()):
    # signoff's .spiceinit (SPICE_USERINIT_DIR) loads the kit's OSDI models and ours
    lines = [f"* model fit: {name}", f".include {header}", f".include {netlist}", f".include {FIXTURE}"]
    lines += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
    lines += list(extra)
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


def model_card(name, params):
    return f".model {name} peakhold\n" + "".join(f"+ {key}={value:.9g}\n" for key, value in params.items())


def write_params(folder, params):
    (folder / "model_params.sp").write_text(model_card("peakhold_fit", params))


def fit_blocks(folder, header, netlist, vddl):
    """Every parameter that comes from a block run or the netlist, and the figures behind them."""
    text = Path(netlist).read_text()
    cin = coupling(text, "analog", "in", ["hold"])
    core_cin = coupling(text, "core", "in", ["hold", "fb"])
    units = array_units(text, "core", ["hold", "fb"])
    if len(set(units)) != 1:
        raise FitError(f"the hold array holds units of {len(set(units))} sizes; the capacitance deck measures one")
    hold_wiring = wiring(text, "core", ["hold", "fb"])
    unit_w, unit_l = units[0]

    def run(name, deck, params=None):
        return simulate(folder, compose(folder, name, [DECKS / deck], header, netlist, params))

    held, limit = read_held(run("held", "hold.sp"))
    run("gain", "gain.sp", {"charging": CHARGING_A})
    gm, fbw = fit_response(read_response(folder / "gain_ac.txt"))
    gain, offset, misfit = fit_static(read_static(run("static", "static.sp", {"charging": CHARGING_A})),
                                      gm, CHARGING_A, limit)
    chold, unit = read_capacitance(run("capacitance", "capacitance.sp", {"unit_w": unit_w, "unit_l": unit_l}))
    drawn = len(units) * unit + hold_wiring
    check_chold(chold, drawn)
    leak, gleak, fgain, foffset = fit_held(held)
    ithr = read_flag(run("flag", "flag.sp"))
    params = {"gain": gain, "offset": offset, "gm": gm, "imax": limit, "fbw": fbw, "chold": chold, "cin": cin,
              "leak": leak, "gleak": gleak, "fgain": fgain, "foffset": foffset, "ithr": ithr,
              "vrst": vddl / 2}
    notes = {"units": len(units), "unit": unit, "hold_wiring": hold_wiring, "drawn": drawn,
             "core_cin": core_cin, "static_misfit": misfit}
    return params, notes


def fit_steer(folder, includes, params, transistor_waves):
    """qsteer and wsteer from the transistors' move of hold after the 50 mV and 1 V peaks."""
    train = [(STEER_SMALL_MV, PEAKING_US), (STEER_LARGE_MV, PEAKING_US)]
    full = pulses()
    targets = hold_moves(transistor_waves, full, "v(in)", "v(xdut.hold)", [STEER_SMALL_MV, STEER_LARGE_MV])

    cases = [(0.0, STEER_WIDTHS_V[0])] + [(STEER_PROBE_C, width) for width in STEER_WIDTHS_V]
    cards, dut = [], []
    for k, (charge, width) in enumerate(cases):
        cards.append(model_card(f"peakhold_probe{k}", dict(params, qsteer=charge, wsteer=width)))
        dut += [f"rin{k} in_src in{k} 2k", f"ndut{k} in{k} hold{k} out{k} vbase rst_in 0 chg{k} peakhold_probe{k}"]
    (folder / "steering_cards.sp").write_text("".join(cards))
    dut.append(f".include {folder / 'steering_cards.sp'}")
    inputs = [f"v(in{k})" for k in range(len(cases))]
    holds = [f"v(hold{k})" for k in range(len(cases))]
    waves = run_captures(folder, "steering_model", includes, train, dut, inputs, holds, [])
    moves = [hold_moves(waves, train, f"v(in{k})", f"v(hold{k})", [STEER_SMALL_MV, STEER_LARGE_MV])
             for k in range(len(cases))]
    probes = [(width, move) for (_, width), move in zip(cases[1:], moves[1:])]
    qsteer, wsteer = fit_steering(targets, moves[0], probes, STEER_PROBE_C)
    return qsteer, wsteer, targets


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

    includes = [header, netlist, FIXTURE]
    train = pulses()
    try:
        params, notes = fit_blocks(folder, header, netlist, vddl)
        transistor_waves = run_captures(folder, "capture_transistors", includes, train, transistor_dut(),
                                        ["v(in)"], ["v(xdut.hold)"], ["v(out)", "v(pf)"])
        transistors = captures_of(transistor_waves, train, "v(in)", "v(xdut.hold)", "v(out)")
        qsteer, wsteer, targets = fit_steer(folder, includes, params, transistor_waves)
        params.update(qsteer=qsteer, wsteer=wsteer)
        write_params(folder, params)

        params_file = folder / "model_params.sp"
        model_waves = run_captures(folder, "capture_model", includes, train, LOADS + model_dut(params_file),
                                   ["v(in)"], ["v(hold)"], ["v(out)", "v(chg)"])
        model = captures_of(model_waves, train, "v(in)", "v(hold)", "v(out)")
        model_moves = hold_moves(model_waves, train, "v(in)", "v(hold)", [STEER_SMALL_MV, STEER_LARGE_MV])
        agreement = agreement_mv(transistors, model)
        one_us = train[:len(AMPLITUDES_MV)]
        falls_t = flag_falls(transistor_waves, one_us, "v(in)", "v(pf)", vddl / 2, AMPLITUDES_MV)
        falls_m = flag_falls(model_waves, one_us, "v(in)", "v(chg)", 0.5, AMPLITUDES_MV)
        droop = read_droop(simulate(folder, compose(folder, "droop_model", [DECKS / "droop.sp"], header, netlist,
                                                    extra=model_dut(params_file))))
    except FitError as exc:
        print(f"fit: {exc}", file=sys.stderr)
        return 1

    for name, value in params.items():
        if name in SET_FROM_CORNER:
            print(f"set {name} = {value:.6g} ({SET_FROM_CORNER[name]}, not fitted)")
        else:
            print(f"fitted {name} = {value:.6g}")
    print(f"drawn array plus hold net: {notes['units']} units of {notes['unit'] * 1e15:.2f} fF and "
          f"{notes['hold_wiring'] * 1e15:.2f} fF of extracted wiring on hold and fb (core) = "
          f"{notes['drawn'] * 1e12:.4f} pF; fitted chold is {(params['chold'] / notes['drawn'] - 1) * 100:+.2f} % off it")
    print(f"C(IN, hold) + C(IN, fb) in the extracted core: {notes['core_cin'] * 1e15:.3f} fF; "
          f"C(IN, hold) in the extracted analog cell, which cin carries: {params['cin'] * 1e15:.3f} fF")
    print(f"static transfer at {CHARGING_A * 1e6:g} uA: largest misfit of the line {notes['static_misfit'] * 1e6:.1f} uV")
    print(f"hold move from {STEER_FROM_US:g} to {STEER_TO_US:g} us after the peak (mV), transistors and model: "
          f"{STEER_SMALL_MV} mV {targets[0] * 1e3:+.3f} {model_moves[0] * 1e3:+.3f}, "
          f"{STEER_LARGE_MV} mV {targets[1] * 1e3:+.3f} {model_moves[1] * 1e3:+.3f}")
    for (amplitude, peak, _, out_t), (_, _, _, out_m), (_, peaking) in zip(transistors, model, train):
        print(f"capture {amplitude:g} mV at {peaking:g} us peaking: input peak {peak:.6f} V, out {out_t:.6f} V on "
              f"transistors, {out_m:.6f} V on the model, read {READ_AFTER_PEAK_US:g} us after the peak")
    print(f"shift of the {SHORT_AMPLITUDE_MV} mV hold, {SHORT_PEAKING_US:g} us against {PEAKING_US:g} us peaking (mV): "
          f"transistors {short_shift_mv(transistors):+.3f}, model {short_shift_mv(model):+.3f}")
    print("flag fall after the input peak at 1 us peaking (ns), the transistors' pf and the model's chg: "
          + ", ".join(f"{a} mV {t * 1e9:.0f} {m * 1e9:.0f}" for a, t, m in zip(AMPLITUDES_MV, falls_t, falls_m)))
    print(f"agreement_mv = {agreement:.4f}")
    for rate in droop:
        print(f"droop_uv_per_us = {rate:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
