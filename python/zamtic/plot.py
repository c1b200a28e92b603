import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from zamtic import distortion, measure, post


def channel(folder, target):
    fraction, vin, vout = post.settled_levels(Path(folder))
    gain, intercept, _ = measure.gain_fit(vin, vout)
    order = vin.argsort()
    figure, (transfer, error) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    transfer.plot(1e3 * vin[order], 1e3 * vout[order], "o-")
    for x, y, f in zip(vin, vout, fraction):
        transfer.annotate(f"x = {100 * f:+.1f}%", (1e3 * x, 1e3 * y), fontsize=7, xytext=(4, -10), textcoords="offset points")
    transfer.set_xlabel("sampled input, mV differential")
    transfer.set_ylabel("output, mV differential")
    transfer.set_title(f"channel at tt: gain {gain:.3f}", fontsize=9)
    transfer.grid(True, alpha=0.3)
    error.plot(1e3 * vin[order], 1e3 * (vout - (gain * vin + intercept))[order], "o-")
    error.set_xlabel("sampled input, mV differential")
    error.set_ylabel("deviation from the line, mV")
    error.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def spectrum(folder, target):
    """The model's output spectrum of one record run, against frequency at 250 kS/s."""
    folder = Path(folder)
    path = folder / "record_out.txt"
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if rows.shape[1] != 3:
        raise measure.MeasureError(f"{path}: level, output and code expected on each line")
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


if __name__ == "__main__":
    try:
        globals()[sys.argv[1]](sys.argv[2], sys.argv[3])
    except measure.MeasureError as error:
        sys.exit(f"plot: {error}")
