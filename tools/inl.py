import math
import re
from pathlib import Path

SMALL_AMPLITUDE_MV = 20.0
FIT_MIN_AMPLITUDE_MV = 50.0
FIT_MAX_AMPLITUDE_MV = 1000.0


class InlError(ValueError):
    pass


# LINE FIT

def fit_line(inputs, outputs):
    """Least-squares gain and offset of outputs against inputs, both in volts."""
    if len(inputs) != len(outputs):
        raise InlError(f"{len(inputs)} inputs against {len(outputs)} outputs")
    if len(inputs) < 3:
        raise InlError("a fit needs at least three points")
    for value in list(inputs) + list(outputs):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InlError(f"not a finite number: {value!r}")

    count = len(inputs)
    mean_x = sum(inputs) / count
    mean_y = sum(outputs) / count
    sxx = sum((x - mean_x) ** 2 for x in inputs)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, outputs))
    if sxx <= 0:
        raise InlError("all inputs are equal")

    gain = sxy / sxx
    # A held value that falls as the input rises is a broken capture, never a fit.
    if gain <= 0:
        raise InlError(f"gain {gain:.4g} is not positive")
    return gain, mean_y - gain * mean_x


def error_mv(line, peak, held):
    """Signed distance of one capture from the line, referred to the input, in mV."""
    gain, offset = line
    return (held - (gain * peak + offset)) / gain * 1000.0


def inl_mv(inputs, outputs):
    """Largest residual from the best-fit line, referred to the input, in mV."""
    line = fit_line(inputs, outputs)
    return max(abs(error_mv(line, x, y)) for x, y in zip(inputs, outputs))


# CAPTURES FROM A RUN

CAPTURE = re.compile(r"^\s*capture\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
CAPTURE_WORD = re.compile(r"^\s*capture\s")


def read_schedule(log_text):
    """Capture lines of the deck: amplitude in mV, pulse start and sample time in us."""
    schedule = []
    for line in log_text.splitlines():
        if not CAPTURE_WORD.match(line):
            continue
        # An echo with an empty variable drops a field, which must not drop the capture unseen.
        match = CAPTURE.match(line)
        if not match:
            raise InlError(f"garbled capture line: {line.strip()!r}")
        try:
            amplitude, start, sample = (float(field) for field in match.groups())
        except ValueError as exc:
            raise InlError(f"garbled capture line: {line.strip()!r}") from exc
        if not all(math.isfinite(value) for value in (amplitude, start, sample)):
            raise InlError(f"garbled capture line: {line.strip()!r}")
        if not amplitude > 0:
            raise InlError(f"amplitude is not positive: {line.strip()!r}")
        if not sample > start:
            raise InlError(f"sample before pulse start: {line.strip()!r}")
        schedule.append((amplitude, start * 1e-6, sample * 1e-6))
    if not schedule:
        raise InlError("the log holds no capture lines")
    return schedule


def read_waves(path, columns):
    """Time and the named columns of an ngspice wrdata file with one scale and a header."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise InlError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in ["time"] + list(columns) if name not in header]
    if missing:
        raise InlError(f"{path} lacks {', '.join(missing)}")

    index = [header.index(name) for name in ["time"] + list(columns)]
    table = {name: [] for name in ["time"] + list(columns)}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise InlError(f"{path} line {number} has {len(fields)} fields")
        try:
            values = [float(fields[i]) for i in index]
        except ValueError as exc:
            raise InlError(f"{path} line {number} is not numeric") from exc
        for name, value in zip(table, values):
            table[name].append(value)

    times = table["time"]
    if len(times) < 2 or any(b < a for a, b in zip(times, times[1:])):
        raise InlError(f"{path} has no rising time scale")
    return table


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise InlError(f"{when * 1e6:.3f} us is outside the run")
    for i in range(1, len(times)):
        if times[i] >= when:
            t0, t1 = times[i - 1], times[i]
            if t1 == t0:
                return values[i]
            return values[i - 1] + (values[i] - values[i - 1]) * (when - t0) / (t1 - t0)
    return values[-1]


def captures(schedule, waves, input_name, held_names):
    """Input peak and held values for each capture: (amplitude_mv, peak, {name: held})."""
    times = waves["time"]
    result = []
    for amplitude, start, sample in schedule:
        if sample > times[-1]:
            raise InlError(f"the run ends before the {amplitude:g} mV sample")
        window = [v for t, v in zip(times, waves[input_name]) if start <= t <= sample]
        if not window:
            raise InlError(f"no points in the {amplitude:g} mV window")
        peak = max(window)
        rise = peak - value_at(times, waves[input_name], start)
        # The peak must rise by about the pulse height, else the schedule and the run disagree.
        if not 0.5 * amplitude <= rise * 1000.0 <= 1.5 * amplitude:
            raise InlError(f"{amplitude:g} mV pulse rose by {rise * 1000.0:.1f} mV")
        held = {name: value_at(times, waves[name], sample) for name in held_names}
        result.append((amplitude, peak, held))
    return result


# FIGURES

def linearity_figures(points, held_name, hold_name):
    """inl_mv and small_error_mv at held_name, inl_hold_mv at hold_name."""
    amplitudes = [p[0] for p in points]
    doubled = sorted({a for a in amplitudes if amplitudes.count(a) > 1})
    if doubled:
        raise InlError(f"amplitudes captured twice: {', '.join(f'{a:g}' for a in doubled)} mV")
    fitted = [p for p in points if p[0] >= FIT_MIN_AMPLITUDE_MV]
    small = [p for p in points if p[0] == SMALL_AMPLITUDE_MV]
    if len(small) != 1:
        raise InlError(f"expected one {SMALL_AMPLITUDE_MV:g} mV capture, found {len(small)}")
    # The row covers 50 mV to 1 V, so a run that lost either end is no measure of it.
    for end in (FIT_MIN_AMPLITUDE_MV, FIT_MAX_AMPLITUDE_MV):
        if end not in amplitudes:
            raise InlError(f"no {end:g} mV capture, an end of the fitted range")

    peaks = [p[1] for p in fitted]
    out = [p[2][held_name] for p in fitted]
    hold = [p[2][hold_name] for p in fitted]
    line = fit_line(peaks, out)
    _, small_peak, small_held = small[0]

    return {
        "inl_mv": inl_mv(peaks, out),
        "small_error_mv": abs(error_mv(line, small_peak, small_held[held_name])),
        "inl_hold_mv": inl_mv(peaks, hold),
    }
