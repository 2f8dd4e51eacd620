#------------------------------------------------------------------------------
# converter.py  Figures of the whole-converter benches
#------------------------------------------------------------------------------
"""Judges the codes of a converter record: ramp, sine and mode change.

The record may be split into segments run side by side; each run's log gives
its offset in the record (window_skip). Run after the deck, with the run's
folder in SIGNOFF_DIR, or with the segments' folders as arguments. Prints one
'name = value' line a figure.
"""

import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import codes, vcd

FRAME_S = 200e-9


def windows(log_text):
    """The deck's stimulus windows, which it prints as window_NAME = seconds."""
    found = {}
    for name, value in re.findall(r"(?m)^window_(\w+)\s*=\s*(\S+)", log_text):
        try:
            found[name] = float(value)
        except ValueError:
            raise codes.CodeError(f"the run's window {name} reads {value!r}") from None
    if not found:
        raise codes.CodeError("the run's log gives no stimulus windows")
    return found


def stimulus(path):
    """Interpolating function of the differential source voltage."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise codes.CodeError(f"no stimulus: {error}") from None
    if table.shape[1] < 2 or len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise codes.CodeError(f"{path}: not a time and voltage table")
    return lambda times: np.interp(times, table[:, 0], table[:, 1])


def mode_errors(found, mode_edges, window, fit):
    """Faults of the mode change: codes of channel B while A converts alone,
    missing codes of A, B not back after the return, and wrong dc codes."""
    on, off = mode_edges
    if on is None or off is None:
        raise codes.CodeError("MODE never went high and low again")

    # Two clocks of synchroniser and up to one frame to B's boundary.
    settled = on + FRAME_S + 30e-9
    errors = sum(1 for item in found if item.channel == 1 and settled < item.sample_time < off)
    a_times = [item.sample_time for item in found if item.channel == 0 and item.sample_time > window["hold_start"]]
    errors += sum(1 for first, second in zip(a_times, a_times[1:]) if second - first > 1.5 * FRAME_S)
    # B's first conversion after waking is flagged invalid; the second must come.
    back = [item for item in found if item.channel == 1 and item.sample_time > off]
    errors += 0 if back and back[0].sample_time < off + 3 * FRAME_S + 30e-9 else 1

    expected = fit.offset + fit.slope * window["hold_level"]
    held = [item for item in found if item.sample_time > window["hold_start"] + 100e-9]
    errors += sum(1 for item in held if abs(item.value - expected) > 1)
    return errors


def segment(folder):
    """Conversions of one run, in record time, with the input at each."""
    folder = Path(folder)
    window = windows((folder / "run.log").read_text(errors="replace"))
    traces = vcd.read(folder / "logic.vcd")
    source = stimulus(folder / "stimulus.txt")
    skip = window.get("skip", 0.0)
    found = codes.conversions(traces)
    levels = dict(zip([item.sample_time + skip for item in found], source([item.sample_time for item in found])))
    shifted = [replace(item, sample_time=item.sample_time + skip) for item in found]
    mode = traces["d_mode"]
    rises, falls = mode.edges(), mode.edges(rising=False)
    edges = (rises[0] + skip if rises else None, falls[0] + skip if falls else None)
    return window, shifted, levels, edges


def record(folders):
    """Segments joined into one record: windows, conversions in time order,
    input at each sampling time, and the MODE edges."""
    if not folders:
        raise codes.CodeError("no run to judge")
    found, levels, window, edges = [], {}, {}, (None, None)
    for folder in folders:
        part_window, part, part_levels, part_edges = segment(folder)
        window = window or part_window
        found += part
        levels |= part_levels
        if part_edges[0] is not None:
            edges = part_edges
    found.sort(key=lambda item: item.sample_time)
    return window, found, levels, edges


def judge(*folders):
    """Figures of one or more segments of the same record."""
    window, found, levels, edges = record(folders)
    figures = {}

    ramp = codes.between(found, window["ramp_start"] + 20e-9, window["ramp_stop"])
    if len(ramp) < window.get("ramp_count", 0):
        raise codes.CodeError(f"{len(ramp)} ramp conversions, {window['ramp_count']:.0f} expected")
    fit = codes.line_fit(ramp, [levels[item.sample_time] for item in ramp])
    figures["ramp_error_lsb"] = fit.worst_lsb
    figures["gain_error_pct"] = fit.gain_error_pct
    figures["full_scale_vpp"] = fit.full_scale_vpp
    worst = fit.worst_lsb

    if "sine_start" in window:
        sine = codes.between(found, window["sine_start"] + 20e-9, window["hold_start"])
        if len(sine) < window.get("sine_count", 0):
            raise codes.CodeError(f"{len(sine)} sine conversions, {window['sine_count']:.0f} expected")
        wave = codes.sine_fit([item.sample_time for item in sine], [item.value for item in sine], window["sine_freq"])
        figures["sine_error_lsb"] = wave.worst_lsb
        figures["sine_amplitude_lsb"] = wave.amplitude
        worst = max(worst, wave.worst_lsb)
        figures["mode_errors"] = mode_errors(found, edges, window, fit)

    figures["code_error_lsb"] = worst
    figures["conversions"] = len(found)
    return figures


def emit(measure):
    """Prints the figures that measure() returns, or the reason there are
    none. Returns the exit code."""
    try:
        figures = measure()
    except (codes.CodeError, vcd.VcdError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folders = argv or [os.environ.get("SIGNOFF_DIR", "")]
    if not all(folders):
        print("error: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    return emit(lambda: judge(*folders))


if __name__ == "__main__":
    sys.exit(main())
