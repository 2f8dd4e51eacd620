#------------------------------------------------------------------------------
# vcd.py  Reader for ngspice's one-bit VCD dumps
#------------------------------------------------------------------------------
"""Reads the value change dumps that ngspice's eprvcd writes."""

import re
from bisect import bisect_right
from dataclasses import dataclass, field

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class VcdError(ValueError):
    """The dump is missing, cut short or not one that this reader knows."""


@dataclass
class Trace:
    """One signal: the times of its changes and the level after each."""

    name: str
    times: list = field(default_factory=list)
    levels: list = field(default_factory=list)

    def at(self, time):
        """Level at a time, changes at that very time included."""
        index = bisect_right(self.times, time) - 1
        if index < 0 or self.levels[index] is None:
            raise VcdError(f"{self.name} has no known level at {time:g} s")
        return self.levels[index]

    def edges(self, rising=True):
        level = 1 if rising else 0
        return [time for index, time in enumerate(self.times)
                if index > 0 and self.levels[index] == level and self.levels[index - 1] != level]


def read(path):
    """{name: Trace} of every one-bit wire in the dump."""
    try:
        text = open(path).read()
    except OSError as error:
        raise VcdError(f"no dump: {error}") from None

    header, marker, body = text.partition("$enddefinitions $end")
    if not marker:
        raise VcdError(f"{path}: no $enddefinitions")
    scale = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", header)
    if not scale or scale[2] not in UNITS:
        raise VcdError(f"{path}: no timescale")
    step = int(scale[1]) * UNITS[scale[2]]

    names = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", header):
        names[code] = Trace(name)
    if not names:
        raise VcdError(f"{path}: no one-bit wires")

    time = 0.0
    for line in body.split():
        if line in ("$dumpvars", "$end"):
            continue
        if line[0] == "#":
            if not line[1:].isdigit():
                raise VcdError(f"{path}: bad time {line!r}")
            time = int(line[1:]) * step
        elif line[0] in "01xXzZ" and line[1:] in names:
            trace = names[line[1:]]
            trace.times.append(time)
            trace.levels.append(int(line[0]) if line[0] in "01" else None)
        else:
            raise VcdError(f"{path}: can't read {line!r}")

    return {trace.name: trace for trace in names.values()}
