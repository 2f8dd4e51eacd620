#------------------------------------------------------------------------------
# decision.py  Comparator decision time from bench waveforms
#------------------------------------------------------------------------------
"""Decision time of the comparator trials that the comparator deck writes.

Each trial file (trial_pos.txt for an input above the offset, trial_neg.txt
for one below) holds the wrdata columns of the clock pin, the two StrongARM
outputs and the SR latch's OUTP, each after its own time column. The trial
is the last clock pulse in the file, since a preset comparison comes first.
A decision
is taken when the StrongARM outputs are half a supply apart and OUTP has
crossed half supply towards the expected answer, whichever comes later,
timed from the clock's rising edge at half supply.
"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

EVALUATION_S = 5e-9
TRIALS = {"pos": 1, "neg": -1}


class TrialError(ValueError):
    """The trial's waveforms are missing or unreadable."""


@dataclass(frozen=True)
class Trial:
    time: np.ndarray
    clock: np.ndarray
    strongarm_p: np.ndarray
    strongarm_n: np.ndarray
    outp: np.ndarray


def read(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TrialError(f"no trial: {error}") from None
    if table.shape[1] != 8 or len(table) < 3:
        raise TrialError(f"{path}: {table.shape[1]} columns, 8 expected (time and value of 4 signals)")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0) or any(not np.allclose(table[:, column], time) for column in (2, 4, 6)):
        raise TrialError(f"{path}: times do not increase alike in every column")
    return Trial(time, table[:, 1], table[:, 3], table[:, 5], table[:, 7])


def crossing(time, wave, level, rising, after=-np.inf, last=False):
    """First (or last) time after 'after' that the wave crosses the level, interpolated."""
    above = wave >= level
    index = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if not len(index):
        return None
    first = index[-1] if last else index[0]
    share = (level - wave[first]) / (wave[first + 1] - wave[first])
    return float(time[first] + share * (time[first + 1] - time[first]))


def decision_time(trial, vdd, sign):
    """Seconds from the clock edge to the decision, or None when the trial is
    unresolved within the evaluation half-cycle or gives the wrong answer."""
    edge = crossing(trial.time, trial.clock, vdd / 2, rising=True, last=True)
    if edge is None:
        raise TrialError("the clock never rises")
    split = crossing(trial.time, np.abs(trial.strongarm_p - trial.strongarm_n), vdd / 2, rising=True, after=edge)
    latched = crossing(trial.time, trial.outp, vdd / 2, rising=sign > 0, after=edge)
    if split is None or latched is None or max(split, latched) > edge + EVALUATION_S:
        return None
    settled = trial.time <= edge + EVALUATION_S
    answer = 1 if trial.outp[settled][-1] > vdd / 2 else -1
    polarity = 1 if trial.strongarm_p[settled][-1] > trial.strongarm_n[settled][-1] else -1
    return max(split, latched) - edge if answer == sign == polarity else None


def worst(folder, vdd):
    """(worst decision time in ns, unresolved trials) over both trials."""
    times, unresolved = [], 0
    for name, sign in TRIALS.items():
        result = decision_time(read(Path(folder) / f"trial_{name}.txt"), vdd, sign)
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
