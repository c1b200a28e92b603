import os
import sys
from pathlib import Path

import numpy as np

from zamtic import measure

# 0.2% of full scale, 0.6 mV of differential output
READING_BAND = 0.6e-3


def analysis_seconds(folder):
    return measure.analysis_seconds(folder / "run.log")


def _channel(folder):
    path = Path(folder) / "readings.txt"
    enabled, disabled, enabled_again = measure.read_records(path, "enable", 3)[0]
    rise, fall, rise_again, highest_before, highest_disabled, supply = measure.read_records(path, "ready", 6)[0]
    rows = measure.read_records(path, "reading", 9)
    high, low, _ = measure.read_records(path, "gates", 3)[0]
    if not enabled < disabled < enabled_again:
        raise measure.MeasureError(f"{path}: en does not rise, fall and rise again in order")
    if not enabled < rise < fall < rise_again or rise_again < enabled_again:
        raise measure.MeasureError(f"{path}: ready does not rise, fall and rise again after each enable")

    # the readings taken while ready is high, before the disable and after the re-enable
    if np.any(np.diff(rows[:, 0]) != 1):
        raise measure.MeasureError(f"{path}: the readings are not one a cycle in order")
    chosen = rows[:, 8] > 0.5
    # a reading whose cycle follows one at the same input; the first after a step differs from
    # the settled one by the one-sample memory, which the settle bench judges
    repeated = np.concatenate([[False], np.round(rows[1:, 2], 6) == np.round(rows[:-1, 2], 6)])[chosen]
    taken = rows[chosen]
    _, time, pressure, vin, vout, common, gate_error, input_drift, _ = taken.T
    level = np.round(pressure, 6)
    before = time < disabled
    after = time > enabled_again
    if not after.any():
        raise measure.MeasureError(f"{path}: no reading was taken after the re-enable")

    # the settled reading of each input is the last taken before the disable
    levels = sorted(set(level[before]))
    if len(levels) != 7:
        raise measure.MeasureError(f"{path}: {len(levels)} input levels read before the disable, 7 expected")
    settled = {value: np.flatnonzero(before & (level == value))[-1] for value in levels}
    if not set(level) <= set(levels):
        raise measure.MeasureError(f"{path}: a reading after the re-enable has no settled reading")
    distance = np.abs(vout - np.array([vout[settled[value]] for value in level]))
    groups = [vin[repeated & (level == value)] for value in levels]
    if max(len(group) for group in groups) < 2:
        raise measure.MeasureError(f"{path}: no input was read twice after a cycle at that input")
    spread = max(np.ptp(group) for group in groups if len(group))

    reference = np.array([settled[value] for value in levels])
    gain, _, residual = measure.gain_fit(vin[reference], vout[reference])
    sensor = measure.gain_fit(pressure[reference], vin[reference])[0]
    # ready low before the first enable and while en is low, and falling within 20 ns of en
    followed = highest_before < 0.1 * supply and highest_disabled < 0.1 * supply and abs(fall - disabled) <= 20e-9
    figures = {
        "gate_margin_v": min(supply + 0.2 - high, low + 0.2),
        "gain": gain,
        "out_cm_v": float(np.mean(common[reference])),
        "vin_low_mv": 1e3 * vin[reference].min(),
        "vin_high_mv": 1e3 * vin[reference].max(),
        "residual_mv": 1e3 * residual,
        "sample_error_uv": 1e6 * np.max(gate_error),
        "input_drift_uv": 1e6 * np.max(input_drift),
        "sensor_mv_per_pct": 10 * sensor,
        "ready_error_mv": 1e3 * np.max(distance),
        "ready_error_first_mv": 1e3 * np.max(distance[before]),
        "ready_error_again_mv": 1e3 * np.max(distance[after]),
        "input_spread_uv": 1e6 * spread,
        "readings": len(taken),
        "ready_us": 1e6 * (rise - enabled),
        "ready_again_us": 1e6 * (rise_again - enabled_again),
        "ready_early_us": 1e6 * min(rise - enabled, rise_again - enabled_again),
        "ready_late_us": 1e6 * max(rise - enabled, rise_again - enabled_again),
        "ready_fall_ns": 1e9 * (fall - disabled),
        "ready_follows_en": float(followed),
    }
    return figures, (pressure[reference], vin[reference], vout[reference])


def channel(folder):
    return _channel(folder)[0]


def settled_levels(folder):
    """Pressure, sampled input and output of the settled reading of each level."""
    return _channel(folder)[1]


def transfer(folder):
    rows = measure.read_records(folder / "levels.txt", "level", 7)
    fraction, vin, vout, common = rows[:, 1], rows[:, 2], rows[:, 3], rows[:, 4]
    gate_error, input_drift = rows[:, 5], rows[:, 6]
    gain, _, residual = measure.gain_fit(vin, vout)
    sensor = measure.gain_fit(fraction, vin)[0]
    high, low, supply = measure.read_records(folder / "levels.txt", "gates", 3)[0]
    return {
        "gate_margin_v": min(supply + 0.2 - high, low + 0.2),
        "gain": gain,
        "out_cm_v": float(np.mean(common)),
        "vin_low_mv": 1e3 * vin.min(),
        "vin_high_mv": 1e3 * vin.max(),
        "residual_mv": 1e3 * residual,
        "sample_error_uv": 1e6 * np.max(np.abs(gate_error)),
        "input_drift_uv": 1e6 * np.max(np.abs(input_drift)),
        "sensor_mv_per_pct": 10 * sensor,
    }


def enable(folder):
    path = folder / "enable.txt"
    enabled, ready = measure.read_records(path, "times", 2)[0]
    rows = measure.read_records(path, "cycle", 7)
    cycle, lift, vbp, vpump, vin, vout, high = rows.T
    if np.any(np.diff(cycle) != 1) or ready <= enabled:
        raise measure.MeasureError(f"{path}: cycles out of order, or ready before enable")
    first_vbp = measure.settled_from(vbp, 1e-3 * abs(vbp[-1]))
    first_vpump = measure.settled_from(vpump, 1e-3 * abs(vpump[-1]))
    # the first cycle samples nothing, since the phase generator waits for a clk rise after enable
    sampled = cycle >= 1
    first_reading = measure.settled_from(vout[sampled], READING_BAND) + np.flatnonzero(sampled)[0]
    judged = high > 0.5
    if not judged.any():
        raise measure.MeasureError(f"{path}: ready is high at no reading")
    return {
        "vbp_settle_us": 1e6 * (lift[first_vbp] - enabled),
        "vpump_settle_us": 1e6 * (lift[first_vpump] - enabled),
        "bias_settle_us": 1e6 * (lift[max(first_vbp, first_vpump)] - enabled),
        "reading_settle_us": 1e6 * (lift[first_reading] - enabled),
        "reading_settle_cycle": cycle[first_reading],
        "ready_us": 1e6 * (ready - enabled),
        "ready_cycle": cycle[np.argmax(judged)],
        "ready_error_mv": 1e3 * np.max(np.abs(vout[judged] - vout[-1])),
    }


def gain(folder):
    rows = measure.read_records(folder / "gain.txt", "level", 4)
    vin, vgate, vout = rows[:, 1], rows[:, 2], rows[:, 3]
    return {
        "gain": measure.gain_fit(vin, vout)[0],
        "held_gain": measure.gain_fit(vin, vgate)[0],
        "follower_gain": measure.gain_fit(vgate, vout)[0],
    }


def settle(folder):
    start, stop = measure.read_records(folder / "settle.txt", "window", 2)[0]
    time, (differential,) = measure.read_waveform(folder / "settle_wave.txt", 1)
    return {"t_settle_ns": 1e9 * measure.settle_time(time, differential, start, stop)}


def noise(folder):
    path = folder / "noise.txt"
    value = {tag: measure.read_records(path, tag, 1)[0, 0]
             for tag in ("reset", "track", "hold", "sample_farad", "hold_farad", "follower")}
    held_gain = value["sample_farad"] / value["hold_farad"]
    gain = held_gain * value["follower"]
    total = measure.sampled_noise(value["reset"] ** 2, value["track"] ** 2, value["hold"] ** 2, gain)
    return {
        "vn_in_uv": 1e6 * total,
        "reset_uv": 1e6 * value["reset"],
        "track_uv": 1e6 * value["track"],
        "hold_in_uv": 1e6 * value["hold"] / gain,
        "gain_estimate": gain,
    }


def idd(folder):
    return {}


def startup(folder):
    path = folder / "startup.txt"
    powered, enabled, ready, highest_before, supply = measure.read_records(path, "times", 5)[0]
    cycle, lift, vbp, vpump = measure.read_records(path, "cycle", 4).T
    vref_lift, vref_return, vref_high, vref_low, vpump_lift, vpump_low = measure.read_records(path, "kicks", 6)[0]
    vbp_low, vbp_high, vpump_end = measure.read_records(path, "stopped", 3)[0]
    if not powered < enabled < ready or np.any(np.diff(lift) <= 0):
        raise measure.MeasureError(f"{path}: the supply, en and ready are out of order")
    # judged at one instant of each cycle against the last whole cycle before the clock stops
    first = max(measure.settled_from(vbp, 0.01 * abs(vbp[-1])), measure.settled_from(vpump, 0.01 * abs(vpump[-1])))
    fine = max(measure.settled_from(vbp, 1e-3 * abs(vbp[-1])), measure.settled_from(vpump, 1e-3 * abs(vpump[-1])))
    return {
        "t_start_us": 1e6 * lift[first],
        "t_start_enable_us": 1e6 * (lift[first] - enabled),
        "t_start_fine_us": 1e6 * lift[fine],
        "vbp_v": vbp[-1],
        "vpump_v": vpump[-1],
        "enable_hold_us": 1e6 * (enabled - powered),
        "ready_us": 1e6 * ready,
        "ready_after_start_us": 1e6 * (ready - lift[first]),
        "ready_low_before_en": float(highest_before < 0.1 * supply),
        "vref_return_mv": 1e3 * (vref_lift - vref_return),
        "vref_kick_mv": 1e3 * max(vref_high - vref_lift, vref_lift - vref_low),
        "vpump_dip_mv": 1e3 * (vpump_lift - vpump_low),
        "clock_stop_vbp_mv": 1e3 * max(abs(vbp_low - vbp[-1]), abs(vbp_high - vbp[-1])),
        "clock_stop_vpump_mv": 1e3 * abs(vpump_end - vpump[-1]),
    }


def stability(folder):
    return {}


def _held(rows, path):
    """Each reading's label against the code that the array's inputs held at its amplify edge and its read."""
    for row in rows:
        label, held = row[0], row[-2:]
        if np.any(held != label):
            raise measure.MeasureError(f"{path}: a reading labelled code {label:g} was taken with code "
                                       f"{held[0]:g} at its amplify edge and {held[1]:g} at its read")


def _loaded(loads, path):
    """Each code change after the fall of rst in its cycle and before the amplify edge."""
    for release, change, edge in loads:
        if not 0 < release < change < edge:
            raise measure.MeasureError(f"{path}: a code changed at {1e9 * change:.0f} ns into its cycle, outside "
                                       f"the sample phase after rst fell at {1e9 * release:.0f} ns")


def _search(folder):
    path = folder / "trim.txt"
    codes = measure.read_records(path, "code", 5)
    search = measure.read_records(path, "search", 5)
    half = measure.read_records(path, "gain", 5)
    for rows in (codes, search, half):
        _held(rows, path)
    vin_half, vout_half = half[0, 1:3]
    code_mid, vin_mid, vout_mid = codes[0, :3]
    if code_mid != 16:
        raise measure.MeasureError(f"{path}: the first reading is at code {code_mid:g}, not 16")
    loads = measure.read_records(path, "load", 4)
    if len(loads) != len(codes) + len(search) - 1:
        raise measure.MeasureError(f"{path}: {len(loads)} code changes for {len(codes) + len(search) - 1} trials")
    _loaded(loads[:, 1:], path)
    gain = measure.gain_fit([vin_mid, vin_half], [vout_mid, vout_half])[0]
    every = np.vstack([codes, search])[:, :3]
    offsets = np.array([measure.input_offset(vout, vin, gain) for _, vin, vout in every])
    best = int(np.argmin(np.abs(offsets)))
    by_code = {int(code): offset for (code, _, _), offset in zip(every, offsets)}
    return gain, offsets[0], int(every[best, 0]), offsets[best], by_code, every[:, 1], loads[:, 2], every[best, 1]


def trim(folder):
    gain, untrimmed, code, trimmed, by_code, zero_inputs, loads, chosen_input = _search(folder)
    for needed in (0, 15, 17, 31):
        if needed not in by_code:
            raise measure.MeasureError(f"the search never read code {needed}")
    return {
        "offset_trimmed_mv": 1e3 * trimmed,
        "offset_untrimmed_mv": 1e3 * untrimmed,
        "code": code,
        "gain": gain,
        "offset_15_mv": 1e3 * by_code[15],
        "offset_17_mv": 1e3 * by_code[17],
        "step_mv": 1e3 * abs(by_code[31] - by_code[0]) / 31,
        "step_mid_mv": 1e3 * abs(by_code[17] - by_code[15]) / 2,
        "carry_dnl_lsb": abs(by_code[17] - by_code[15]) / 2 / (abs(by_code[31] - by_code[0]) / 31) - 1,
        "span_low_mv": 1e3 * (by_code[0] - untrimmed),
        "span_high_mv": 1e3 * (by_code[31] - untrimmed),
        "input_spread_uv": 1e6 * measure.spread([zero_inputs]),
        # the trim array's own load on the sensor moves the sampled zero-pressure input with the
        # code; the offset figures leave the sampled input out, so what the chosen code adds to the
        # user's zero is a figure of its own, against the first reading at code 16
        "input_code_shift_uv": 1e6 * abs(chosen_input - zero_inputs[0]),
        "load_first_ns": 1e9 * loads.min(),
        "load_last_ns": 1e9 * loads.max(),
    }


def drift(folder):
    _, _, code, trimmed, _, zero_inputs, _, _ = _search(folder)
    rows = measure.read_records(folder / "drift.txt", "temperature", 9)
    slopes, groups = [], [zero_inputs]
    for temperature, used, held_zero, held_half, vin_again, vin_zero, vout_zero, vin_half, vout_half in rows:
        if used != code:
            raise measure.MeasureError(f"drift ran at code {used:g}, the search chose {code}")
        if held_zero != code or held_half != code:
            raise measure.MeasureError(f"drift at {temperature:g} C read with codes {held_zero:g} and {held_half:g} in the array, not {code}")
        if temperature == 27:
            raise measure.MeasureError("drift needs temperatures away from the trim's 27 C")
        gain = measure.gain_fit([vin_zero, vin_half], [vout_zero, vout_half])[0]
        offset = measure.input_offset(vout_zero, vin_zero, gain)
        slopes.append((offset - trimmed) / (temperature - 27))
        groups.append([vin_again, vin_zero])
    loads = measure.read_records(folder / "drift.txt", "load", 4)
    if len(loads) != len(rows):
        raise measure.MeasureError(f"drift changed the code {len(loads)} times in {len(rows)} runs")
    _loaded(loads[:, 1:], folder / "drift.txt")
    return {"drift_uv_per_c": 1e6 * measure.worst(slopes), "code": code, "input_spread_uv": 1e6 * measure.spread(groups)}


def main(argv):
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", argv[2] if len(argv) > 2 else "."))
    figures = globals()[bench](folder)
    figures["analysis_s"] = analysis_seconds(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except measure.MeasureError as error:
        sys.exit(f"post: {error}")
