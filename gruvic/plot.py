#------------------------------------------------------------------------------
# plot.py  Plot of a converter run's codes against its input
#------------------------------------------------------------------------------
"""python3 -m gruvic.plot RUN_FOLDER OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import codes, converter, vcd


def main(argv=None):
    folder, target = (sys.argv[1:] if argv is None else argv)[:2]
    folder = Path(folder)
    found = codes.conversions(vcd.read(folder / "logic.vcd"))
    source = converter.stimulus(folder / "stimulus.txt")
    window = converter.windows((folder / "run.log").read_text(errors="replace"))
    ramp = codes.between(found, window["ramp_start"] + 20e-9, window["ramp_stop"])
    fit = codes.line_fit(ramp, source([item.sample_time for item in ramp]))

    figure, axes = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    times = np.array([item.sample_time for item in found])
    values = np.array([item.value for item in found])
    span = np.linspace(times.min(), times.max(), 4000)
    for channel, marker in ((0, "o"), (1, "s")):
        chosen = [index for index, item in enumerate(found) if item.channel == channel]
        axes[0].plot(times[chosen] * 1e6, values[chosen], marker, ms=3, label=f"channel {'AB'[channel]}")
    axes[0].plot(span * 1e6, fit.offset + fit.slope * source(span), lw=0.6, color="0.4", label="input, fitted gain")
    axes[0].set_ylabel("code, dither removed")
    axes[0].legend(fontsize=8, loc="lower right")
    axes[1].plot(times * 1e6, values - (fit.offset + fit.slope * source(times)), ".", ms=4)
    axes[1].axhline(1, color="r", lw=0.6)
    axes[1].axhline(-1, color="r", lw=0.6)
    axes[1].set_ylabel("error, LSB")
    axes[1].set_xlabel("sampling time, us")
    figure.suptitle("Gruvic on transistors at typical: ramp, 4.69 MHz sine, MODE change", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
