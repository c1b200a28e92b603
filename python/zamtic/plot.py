import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from zamtic import distortion, measure, model, post


def draw_transfer(transfer, error, vin, vout, label):
    """One transfer and its deviation from its own straight line; the gain for the label."""
    gain, intercept, _ = measure.gain_fit(vin, vout)
    order = vin.argsort()
    transfer.plot(1e3 * vin[order], 1e3 * vout[order], "o-", label=label.format(gain=gain))
    error.plot(1e3 * vin[order], 1e3 * (vout - (gain * vin + intercept))[order], "o-", label=label.format(gain=gain))
    for axes, what in ((transfer, "output, mV differential"), (error, "deviation from the line, mV")):
        axes.set_xlabel("sampled input, mV differential")
        axes.set_ylabel(what)
        axes.grid(True, alpha=0.3)


def channel(folder, target):
    fraction, vin, vout = post.settled_levels(Path(folder))
    figure, (transfer, error) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    draw_transfer(transfer, error, vin, vout, "channel at tt: gain {gain:.3f}")
    for x, y, f in zip(vin, vout, fraction):
        transfer.annotate(f"x = {100 * f:+.1f}%", (1e3 * x, 1e3 * y), fontsize=7, xytext=(4, -10), textcoords="offset points")
    transfer.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def spectrum(folder, target):
    """The model's output spectrum of one record run, against frequency at 250 kS/s."""
    folder = Path(folder)
    rows = model.read_record(folder / "record_out.txt")
    found = re.search(r"^thd_dbc = (\S+)$", (folder / "command.log").read_text(), re.M)
    if not found:
        raise measure.MeasureError(f"{folder}/command.log gives no thd_dbc")
    power = distortion.spectrum_dbc(rows[:, 1])
    frequency = np.arange(len(power)) * 250.0 / len(rows)
    figure, axes = plt.subplots(figsize=(6, 2.8), dpi=100)
    axes.plot(frequency[1:], np.maximum(power[1:], -160), linewidth=0.8)
    axes.set_xlabel("frequency, kHz at 250 kS/s")
    axes.set_ylabel("dBc")
    axes.set_ylim(-160, 5)
    axes.set_title(f"model output at {folder.name}, 300 mVppd, {len(rows)} samples: THD {float(found[1]):.1f} dBc",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def printed(log, name):
    """A figure that a run printed as 'name = value' in its log."""
    found = re.findall(rf"^{re.escape(name)} += +(\S+)\s*$", Path(log).read_text(errors="replace"), re.MULTILINE)
    if not found:
        raise measure.MeasureError(f"{log} prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise measure.MeasureError(f"{log}: '{name} = {found[-1]}' is not a number") from None


def corners(runs):
    """Pairs of corner name and run folder from arguments written as corner=folder."""
    pairs = []
    for run in runs:
        corner, _, folder = run.partition("=")
        if not folder:
            raise measure.MeasureError(f"'{run}' is not corner=folder")
        pairs.append((corner, Path(folder)))
    return pairs


def transfers(target, *runs):
    figure, (transfer, error) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner, folder in corners(runs):
        _, vin, vout = post.settled_levels(folder)
        draw_transfer(transfer, error, vin, vout, corner + ", gain {gain:.3f}")
    transfer.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def trim_codes(target, *runs):
    figure, (offset, step) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    codes = np.arange(32)
    for corner, folder in corners(runs):
        values = np.array([printed(folder / "run.log", f"offset_mv_{code}") for code in codes])
        offset.plot(codes, values, ".-", label=corner)
        step.plot(codes[1:], np.diff(values), ".-", label=corner)
    offset.set_xlabel("trim code")
    offset.set_ylabel("input-referred offset moved, mV")
    offset.legend(fontsize=7)
    offset.grid(True, alpha=0.3)
    step.set_xlabel("trim code")
    step.set_ylabel("step from the code below, mV")
    step.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def settling(target, run):
    corner, folder = corners([run])[0]
    start, stop = measure.read_records(folder / "settle.txt", "window", 2)[0]
    time, (differential,) = measure.read_waveform(folder / "settle_wave.txt", 1)
    window = (time >= start - 0.2e-6) & (time <= stop)
    final = np.interp(stop, time, differential)
    figure, (whole, near) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    whole.plot(1e6 * (time[window] - start), 1e3 * differential[window])
    whole.set_xlabel("time from the pump lift, us")
    whole.set_ylabel("output, mV differential")
    whole.set_title(f"full-scale step at {corner}", fontsize=9)
    whole.grid(True, alpha=0.3)
    near.plot(1e6 * (time[window] - start), 1e2 * (differential[window] / final - 1))
    near.axhline(0.2, color="grey", linewidth=0.8)
    near.axhline(-0.2, color="grey", linewidth=0.8)
    near.set_ylim(-1, 1)
    near.set_xlabel("time from the pump lift, us")
    near.set_ylabel("error from the final value, %")
    near.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def noise(target, *runs):
    parts = (("reset_uv", "charge frozen at the input reset"), ("track_uv", "tracking noise at sampling"),
             ("hold_in_uv", "hold phase, input-referred"), ("vn_in_uv", "total"))
    pairs = corners(runs)
    figure, axes = plt.subplots(figsize=(8, 3.2), dpi=100)
    width = 0.8 / len(parts)
    highest = 0.0
    for index, (name, label) in enumerate(parts):
        values = [printed(folder / "post.log", name) for _, folder in pairs]
        axes.bar(np.arange(len(pairs)) + index * width, values, width, label=label)
        highest = max(highest, *values)
    axes.set_ylim(0, 1.35 * highest)
    axes.set_xticks(np.arange(len(pairs)) + width * (len(parts) - 1) / 2, [corner for corner, _ in pairs])
    axes.set_ylabel("uV rms at the input")
    axes.set_title("noise per sample at 70 C, estimated from .noise", fontsize=9)
    axes.legend(fontsize=7, ncol=4, loc="upper center")
    axes.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)

if __name__ == "__main__":
    try:
        globals()[sys.argv[1]](*sys.argv[2:])
    except measure.MeasureError as error:
        sys.exit(f"plot: {error}")
