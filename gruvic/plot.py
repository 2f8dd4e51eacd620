#------------------------------------------------------------------------------
# plot.py  Plot of a converter run's codes against its input
#------------------------------------------------------------------------------
"""python3 -m gruvic.plot SEGMENT_FOLDER... OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import codes, converter


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    *folders, target = argv
    window, found, levels, _ = converter.record(folders)
    ramp = codes.between(found, window["ramp_start"] + 20e-9, window["ramp_stop"])
    fit = codes.line_fit(ramp, [levels[item.sample_time] for item in ramp])

    figure, axes = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    times = np.array([item.sample_time for item in found])
    values = np.array([item.value for item in found])
    ideal = fit.offset + fit.slope * np.array([levels[item.sample_time] for item in found])
    for channel, marker in ((0, "o"), (1, "s")):
        chosen = [index for index, item in enumerate(found) if item.channel == channel]
        axes[0].plot(times[chosen] * 1e6, values[chosen], marker, ms=3, label=f"channel {'AB'[channel]}")
    axes[0].plot(times * 1e6, ideal, lw=0.6, color="0.4", label="input, fitted gain")
    axes[0].set_ylabel("code, dither removed")
    axes[0].legend(fontsize=8, loc="lower right")
    # The sine is judged against its own four-parameter fit, which takes up
    # the tracking delay; the rest against the ramp's line.
    residual = values - ideal
    sine = [index for index, item in enumerate(found)
            if window["sine_start"] + 20e-9 <= item.sample_time < window["hold_start"]]
    if sine:
        wave = codes.sine_fit(times[sine], values[sine], window["sine_freq"])
        start = times[sine][0]
        residual[sine] = values[sine] - (wave.offset + wave.amplitude * np.cos(
            2 * np.pi * wave.frequency * (times[sine] - start) + wave.phase))
    axes[1].plot(times * 1e6, residual, ".", ms=4)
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
