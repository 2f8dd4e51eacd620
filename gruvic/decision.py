#------------------------------------------------------------------------------
# decision.py  Comparator decision time from bench waveforms
#------------------------------------------------------------------------------
"""Decision time of the two comparator trials in the comparator deck's run.

The deck writes trials.txt with the wrdata columns of the clock pin, the two
StrongARM outputs, the SR latch's OUTP and a marker, each after its own time
column. The marker is +1 through the cycle of the trial above the offset and
-1 through the one below, and each of those cycles holds one rising clock
edge. A decision is taken when the StrongARM outputs are half a supply apart
and OUTP has crossed half supply towards the expected answer, whichever comes
later, timed from the clock's rising edge at half supply.
"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

EVALUATION_S = 5e-9
SIGNS = (1, -1)
FILE = "trials.txt"


class TrialError(ValueError):
    """The trial waveforms are missing, unreadable or not as the deck writes them."""


@dataclass(frozen=True)
class Run:
    time: np.ndarray
    clock: np.ndarray
    strongarm_p: np.ndarray
    strongarm_n: np.ndarray
    outp: np.ndarray
    marker: np.ndarray


def read(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TrialError(f"no trials: {error}") from None
    if table.shape[1] != 10 or len(table) < 3:
        raise TrialError(f"{path}: {table.shape[1]} columns, 10 expected (time and value of 5 signals)")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0) or any(not np.allclose(table[:, column], time) for column in (2, 4, 6, 8)):
        raise TrialError(f"{path}: times do not increase alike in every column")
    return Run(time, *(table[:, column] for column in (1, 3, 5, 7, 9)))


def crossing(time, wave, level, rising, after=-np.inf, before=np.inf):
    """Times that the wave crosses the level in one direction between
    'after' and 'before', interpolated."""
    above = wave >= level
    index = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising)
                       & (time[1:] > after) & (time[:-1] < before))[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def clock_edge(run, vdd, sign):
    """The one rising clock edge inside the trial cycle marked with 'sign'."""
    marked = np.nonzero(run.marker * sign > 0.5)[0]
    if not len(marked):
        raise TrialError(f"no trial marked {sign:+d}")
    edges = crossing(run.time, run.clock, vdd / 2, rising=True, after=run.time[marked[0]], before=run.time[marked[-1]])
    if len(edges) != 1:
        raise TrialError(f"{len(edges)} clock edges in the trial marked {sign:+d}, 1 expected")
    return float(edges[0])


def decision_time(run, vdd, sign):
    """Seconds from the clock edge to the decision, or None when the trial is
    unresolved within the evaluation half-cycle or gives the wrong answer."""
    edge = clock_edge(run, vdd, sign)
    end = edge + EVALUATION_S
    split = crossing(run.time, np.abs(run.strongarm_p - run.strongarm_n), vdd / 2, rising=True, after=edge, before=end)
    latched = crossing(run.time, run.outp, vdd / 2, rising=sign > 0, after=edge, before=end)
    if not len(split) or not len(latched) or max(split[0], latched[0]) > end:
        return None
    settled = run.time <= end
    answer = 1 if run.outp[settled][-1] > vdd / 2 else -1
    polarity = 1 if run.strongarm_p[settled][-1] > run.strongarm_n[settled][-1] else -1
    return float(max(split[0], latched[0]) - edge) if answer == sign == polarity else None


def worst(folder, vdd):
    """(worst decision time in ns, unresolved trials) over both trials."""
    run = read(Path(folder) / FILE)
    times, unresolved = [], 0
    for sign in SIGNS:
        result = decision_time(run, vdd, sign)
        if result is None:
            unresolved += 1
        else:
            times.append(result * 1e9)
    return (max(times) if times else None), unresolved


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    try:
        vdd = float(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_VDD"])
        slowest, unresolved = worst(folder, vdd)
    except (TrialError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # An unresolved or wrong trial is a failure, never a time.
    print(f"unresolved_trials = {unresolved}")
    print(f"decision_ns = {'unresolved' if unresolved else f'{slowest:.6g}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
