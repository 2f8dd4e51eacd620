#------------------------------------------------------------------------------
# model.py  Converter model bench: block simulations, records and figures
#------------------------------------------------------------------------------
"""python3 -m gruvic.model

Runs the block simulations of this corner and mismatch sample through
signoff's header and netlist (gruvic.blocks), hands their parameters to the
SystemVerilog model (build/model/gruvic_model), converts each record from a
zero notch state and prints the figures of the last 2^14 conversions. Exits
non-zero when a simulation or a record fails.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import spectrum

EXECUTABLE = Path("build/model/gruvic_model")
CONVERSIONS = 1 << 22
WINDOW = 1 << 14
AMPLITUDE_V = 0.8 * 10 ** (-1 / 20)
LSB_MV = 1600 / 256
SINE_BIN = 8027
SINGLE_BIN = 7863
# dc levels from the mid-scale code centre, in code LSB
# The chopper maps +x and -x onto the same pair of levels, so the levels near
# the ends of the range are both taken at the top, the second where the
# dither and a 1.5 LSB offset still just keep clear of clipping.
DC_FRACTIONS = (0, 1 / 8, 1 / 4, 3 / 8)
DC_ENDS = (121.5, 124.25)


class ModelError(ValueError):
    """The model could not run, or a record came back incomplete."""


#------------------------------------------------------------------------------
# Parameters
#------------------------------------------------------------------------------
def plusargs(params, seed):
    """The model's plusargs from the block simulations' parameters."""
    try:
        comparator, cdac, sampling = params["comparator"], params["cdac"], params["sampling"]
        args = [f"+a_offset_mv={comparator['offset_a_mv']:.9g}", f"+b_offset_mv={comparator['offset_b_mv']:.9g}",
                f"+noise_mv={comparator['noise_mv']:.9g}", f"+seed={seed}"]
        for channel in ("a", "b"):
            weights, dither = cdac[channel]["weights_lsb"], cdac[channel]["dither_lsb"]
            if len(weights) != 7 or len(dither) != 4:
                raise ModelError(f"channel {channel}: 7 weights and 4 dither steps needed")
            args += [f"+{channel}_weight{k}_lsb={value:.9g}" for k, value in enumerate(weights)]
            args += [f"+{channel}_dither{k}_lsb={value:.9g}" for k, value in enumerate(dither)]
        for sign in ("straight", "crossed"):
            if len(sampling[sign]) != 6:
                raise ModelError(f"the {sign} sampling error needs 6 coefficients")
            args += [f"+{sign}{k}_mv={value:.9g}" for k, value in enumerate(sampling[sign])]
    except (KeyError, TypeError) as error:
        raise ModelError(f"the block parameters lack {error}") from None
    if not all(math.isfinite(float(arg.split("=")[1])) for arg in args):
        raise ModelError("a block parameter is not a finite number")
    return args


def code_lsb_v(params):
    """Code width of the two channels' DACs, from their weights."""
    total = [sum(params["cdac"][channel]["weights_lsb"]) / 127 for channel in ("a", "b")]
    return 1e-3 * LSB_MV * sum(total) / 2


def simulated_offset_mv(params, channel):
    """Offset the notch should find: the sampling error at zero input, over
    both chop signs, less the comparator's threshold."""
    sampling = params["sampling"]
    return (sampling["straight"][0] + sampling["crossed"][0]) / 2 - params["comparator"][f"offset_{channel}_mv"]


#------------------------------------------------------------------------------
# Records
#------------------------------------------------------------------------------
def records(params):
    """Name, mode and settings of each record."""
    lsb = code_lsb_v(params)
    found = [("sine", "interleaved", {"input": "sine", "amplitude_v": AMPLITUDE_V, "bin": SINE_BIN})]
    for fraction in DC_FRACTIONS:
        found.append((f"dc_{fraction * 8:.0f}_8", "interleaved", {"input": "dc", "level_v": (0.5 + fraction) * lsb}))
    for end in DC_ENDS:
        found.append((f"dc_end_{end * 100:.0f}", "interleaved", {"input": "dc", "level_v": end * lsb}))
    found.append(("single", "single", {"input": "sine", "amplitude_v": AMPLITUDE_V, "bin": SINGLE_BIN}))
    return found


def read_record(path, count=CONVERSIONS, window=WINDOW):
    """Channel, chop, dither, code, corrected and uncorrected value of each
    conversion in the window, checked complete and in order."""
    try:
        table = np.loadtxt(path, dtype=np.int64, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: unreadable record ({error})") from None
    if table.shape != (window, 7):
        raise ModelError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, {window} rows of 7 expected")
    if np.any(table[:, 0] != np.arange(count - window, count)):
        raise ModelError(f"{path}: conversions missing or out of order")
    if np.any((table[:, 4] < 0) | (table[:, 4] > 255)) or np.any((table[:, 5:] < 0) | (table[:, 5:] > 4095)):
        raise ModelError(f"{path}: a code outside its range")
    return table


def run_record(executable, args, folder, name, mode, settings, count=CONVERSIONS, window=WINDOW):
    out = folder / f"{name}.txt"
    command = [str(executable), *args, f"+record={mode}", f"+out={out}", f"+count={count}", f"+window={window}",
               *(f"+{key}={value:.12g}" if isinstance(value, float) else f"+{key}={value}"
                 for key, value in settings.items())]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode or "%Error" in result.stdout + result.stderr:
        raise ModelError(f"record {name}: the model stopped ({result.stderr.strip() or result.stdout.strip()})")
    estimates = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition("=")
        if key.strip().startswith("offset_") and key.strip().endswith("_estimate_lsb"):
            estimates[key.strip()[7]] = float(value)
    if set(estimates) != {"a", "b"}:
        raise ModelError(f"record {name}: no offset estimates")
    return read_record(out, count, window), estimates


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
def figures(executable, params, folder, seed=1, count=CONVERSIONS, window=WINDOW):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    args = plusargs(params, seed)
    found = {}
    dc_spurs = []
    lsb_mv = 1e3 * code_lsb_v(params)
    for name, mode, settings in records(params):
        table, estimates = run_record(executable, args, folder, name, mode, settings, count, window)
        corrected, uncorrected = table[:, 5] / 16, table[:, 6] / 16
        if name == "sine":
            found["sndr_db"] = spectrum.sndr_db(corrected, SINE_BIN)
            found["sndr_uncalibrated_db"] = spectrum.sndr_db(uncorrected, SINE_BIN)
            found["spur_sine_below_fs_db"] = spectrum.spur_below_fs_db(corrected)
            found["spur_sine_uncalibrated_below_fs_db"] = spectrum.spur_below_fs_db(uncorrected)
        elif name == "single":
            found["sndr_single_db"] = spectrum.sndr_db(corrected, SINGLE_BIN)
        else:
            spur = spectrum.spur_below_fs_db(corrected)
            # The mid-scale dc record spreads least into the notch, so its
            # final estimates are compared with the simulated offsets.
            if name == "dc_0_8":
                for channel in ("a", "b"):
                    found[f"offset_{channel}_estimate_mv"] = estimates[channel] * lsb_mv
                    found[f"offset_{channel}_simulated_mv"] = simulated_offset_mv(params, channel)
            found[f"spur_{name}_below_fs_db"] = spur
            dc_spurs.append(spur)
    found["spur_dc_below_fs_db"] = spectrum.worst_below_fs(dc_spurs)
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        seed = int(os.environ.get("SIGNOFF_SEED") or 0) + 1
    except (KeyError, ValueError) as error:
        print(f"error: needs signoff's environment ({error})", file=sys.stderr)
        return 2
    if not EXECUTABLE.exists():
        print(f"error: {EXECUTABLE} is not built (make model)", file=sys.stderr)
        return 2
    try:
        from . import blocks
        params = blocks.simulate(folder, Path.cwd(), header, netlist)
        found = figures(EXECUTABLE.resolve(), params, folder / "records", seed)
    except Exception as error:  # every failure of a run voids it
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: comparator noise {params['comparator']['noise_mv']:.3f} mV rms is a .noise estimate "
          f"({params['comparator'].get('noise_note', 'no note')})")
    print(f"comparator_noise_mv = {params['comparator']['noise_mv']:.4f}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
