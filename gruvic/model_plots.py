#------------------------------------------------------------------------------
# model_plots.py  Datasheet plots from the converter model
#------------------------------------------------------------------------------
"""python3 -m gruvic.model_plots PARAMS.json OUT_FOLDER

Runs the model with the block parameters of one model bench run and draws
the transfer, the spectrum before and after calibration, and the notch
converging. The PNGs under doc/plots/ named model_*.png and
notch_convergence.png are made by this script through `make model-plots`.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import agreement, model, spectrum

RAMP_POINTS = 4096


def transfer(executable, params, folder):
    """Codes of a slow ramp beyond both ends, straight and crossed."""
    levels = np.linspace(-0.85, 0.85, RAMP_POINTS)
    rows = [(0, float(level), 0.0, index % 2, 0) for index, level in enumerate(levels)]
    codes = np.array(agreement.model_codes(executable, params, rows, folder / "transfer"))
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(levels, codes, lw=0.8)
    axes.plot(levels, np.clip(levels / (1.6 / 256) + 127.5, 0, 255), lw=0.6, color="0.5", ls="--",
              label="1.6 Vpp, ideal")
    axes.set_xlabel("differential input, V")
    axes.set_ylabel("code")
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title("Model transfer of channel A, both chop signs", fontsize=10)
    figure.tight_layout()
    return figure


def sine_figures(executable, params, folder):
    args = model.plusargs(params, 1)
    trace = folder / "trace.txt"
    table, _ = model.run_record(executable, [*args, f"+trace={trace}", "+trace_every=16384"], folder, "sine",
                                "interleaved", {"input": "sine", "amplitude_v": model.AMPLITUDE_V,
                                                "bin": model.SINE_BIN})
    corrected, uncorrected = table[:, 5] / 16, table[:, 6] / 16

    figure, axes = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    frequency = np.arange(model.WINDOW // 2 + 1) / model.WINDOW * 10
    for axis, values, name in ((axes[0], uncorrected, "before calibration"), (axes[1], corrected, "after 2^22 conversions")):
        power = spectrum.powers(values)
        axis.plot(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-30) / (128**2 / 2)), lw=0.5)
        axis.set_ylim(-140, 5)
        axis.set_ylabel("dBFS")
        axis.set_title(f"{name}: SNDR {spectrum.sndr_db(values, model.SINE_BIN):.1f} dB, "
                       f"fs/2 {-spectrum.spur_below_fs_db(values):.1f} dBFS", fontsize=9)
    axes[1].set_xlabel("frequency, MHz (fs = 10 MHz)")
    figure.suptitle("Model spectrum, 4.9 MHz at -1 dBFS, interleaved, last 2^14 conversions", fontsize=10)
    figure.tight_layout()

    dc_trace = folder / "trace_dc.txt"
    model.run_record(executable, [*args, f"+trace={dc_trace}", "+trace_every=16384"], folder, "dc",
                     "interleaved", {"input": "dc", "level_v": 0.5 * model.code_lsb_v(params)})
    lsb_mv = 1e3 * model.code_lsb_v(params)
    convergence, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for axis, path, name in ((axes[0], dc_trace, "dc input at mid-scale"), (axes[1], trace, "4.9 MHz sine at -1 dBFS")):
        steps = np.loadtxt(path, ndmin=2)
        for column, channel in ((1, "a"), (2, "b")):
            line, = axis.plot(steps[:, 0] / 2**20, steps[:, column] * lsb_mv, lw=0.9, label=f"channel {channel.upper()}")
            axis.axhline(model.simulated_offset_mv(params, channel), color=line.get_color(), ls="--", lw=0.6)
        axis.set_ylabel("estimate, mV")
        axis.set_title(name, fontsize=9)
    axes[0].legend(fontsize=8)
    axes[1].set_xlabel("conversions, units of 2^20")
    convergence.suptitle("Notch offset estimates from zero (dashed: simulated offsets)", fontsize=10)
    convergence.tight_layout()
    return figure, convergence


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit(__doc__)
    params = json.loads(Path(argv[0]).read_text())
    target = Path(argv[1])
    work = Path("build/model/plots")
    work.mkdir(parents=True, exist_ok=True)
    executable = model.EXECUTABLE.resolve()
    transfer(executable, params, work).savefig(target / "model_transfer.png", dpi=90)
    spectra, convergence = sine_figures(executable, params, work)
    spectra.savefig(target / "model_spectrum.png", dpi=90)
    convergence.savefig(target / "notch_convergence.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
