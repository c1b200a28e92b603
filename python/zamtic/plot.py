import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from zamtic import measure, post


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


if __name__ == "__main__":
    try:
        globals()[sys.argv[1]](sys.argv[2], sys.argv[3])
    except measure.MeasureError as error:
        sys.exit(f"plot: {error}")
