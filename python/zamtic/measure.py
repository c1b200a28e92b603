import math
import re
from pathlib import Path

import numpy as np
from scipy import integrate, stats


class MeasureError(ValueError):
    pass


def read_records(path, tag, columns):
    """Rows of numbers that a deck wrote as 'tag v1 v2 ...' lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != columns + 1:
            raise MeasureError(f"{path}:{number}: {columns} values expected after '{tag}'")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} has no '{tag}' rows")
    return np.array(rows)


def read_waveform(path, columns):
    """A wrdata file: pairs of scale and value for each vector, as ngspice writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 2 * columns or len(data) < 2:
        raise MeasureError(f"{path}: {columns} vectors expected, found {data.shape[1] / 2:g}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def gain_fit(vin, vout):
    """Slope, intercept and worst residual of a straight line through the output against the input."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if vin.shape != vout.shape or len(vin) < 2:
        raise MeasureError("a gain needs two or more pairs of input and output")
    if np.ptp(vin) < 1e-6:
        raise MeasureError("the input levels do not differ")
    fit = stats.linregress(vin, vout)
    slope, intercept = fit.slope, fit.intercept
    residual = np.max(np.abs(vout - (slope * vin + intercept)))
    return slope, intercept, residual


def settle_time(time, value, start, stop, band=0.002):
    """Time from start until value stays within band times the final value, the final value taken at stop."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    window = (time >= start) & (time <= stop)
    final = np.interp(stop, time, value)
    if final == 0:
        raise MeasureError("a final value of zero leaves no band")
    outside = np.abs(value[window] - final) > band * abs(final)
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    times = time[window]
    if last + 1 >= len(times):
        raise MeasureError("the value never settles within the window")
    return times[last + 1] - start


def settled_from(values, band):
    """Index of the first value from which every later one lies within band of the last."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("settling needs three or more finite values in order")
    if not band > 0:
        raise MeasureError("the band must be above zero")
    outside = np.flatnonzero(np.abs(values - values[-1]) > band)
    first = outside[-1] + 1 if len(outside) else 0
    if first >= len(values) - 1:
        raise MeasureError("only the last value lies in the band, so nothing shows it settled")
    return int(first)


def cycle_average(time, value, start, period, cycles):
    """Mean of value over whole cycles from start, by the trapezoid rule."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    stop = start + period * cycles
    if cycles < 1 or not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{cycles} cycles from {start:g} s do not fit the record")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return integrate.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def input_offset(vout_zero, vin_zero, gain):
    """The input that gives zero output: vout = gain * (vin + offset)."""
    if not gain or not math.isfinite(gain):
        raise MeasureError("the gain must be finite and not zero")
    return vout_zero / gain - vin_zero


def worst(values):
    """The value furthest from zero, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick the worst from")
    return values[np.argmax(np.abs(values))]


def spread(groups):
    """The widest range among groups of readings of one input."""
    widths = []
    for group in groups:
        group = np.asarray(group, float)
        if group.size < 2 or not np.all(np.isfinite(group)):
            raise MeasureError("a spread needs two or more finite readings in each group")
        widths.append(np.ptp(group))
    if not widths:
        raise MeasureError("no readings to take a spread from")
    return float(max(widths))


def sampled_noise(reset_v2, track_v2, hold_out_v2, gain):
    """Input-referred rms noise of one sample from the frozen-phase mean squares."""
    parts = (reset_v2, track_v2, hold_out_v2)
    if any(not math.isfinite(part) or part < 0 for part in parts):
        raise MeasureError("a mean square must be finite and not negative")
    if not gain or not math.isfinite(gain):
        raise MeasureError("the gain must be finite and not zero")
    return math.sqrt(reset_v2 + track_v2 + hold_out_v2 / gain ** 2)


def analysis_seconds(log):
    """The analysis time that ngspice's rusage printed in a run log, which is elapsed time."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    found = re.findall(r"Total (?:analysis|CPU) time \(seconds\) = +([0-9.eE+-]+)", log.read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{log} gives no analysis time")
    return max(map(float, found))


def command_seconds(log):
    """Analysis and CPU seconds that a command bench printed as analysis_s and cpu_s in its log."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    text = log.read_text(errors="replace")
    found = [re.findall(rf"^{name} = +([0-9.eE+-]+)$", text, re.M) for name in ("analysis_s", "cpu_s")]
    if not all(len(values) == 1 for values in found):
        raise MeasureError(f"{log} gives no single analysis_s and cpu_s")
    return float(found[0][0]), float(found[1][0])
