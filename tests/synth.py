#------------------------------------------------------------------------------
# synth.py  Synthetic converter runs with known answers
#------------------------------------------------------------------------------
"""Writes run folders as the converter deck does, from an ideal converter."""

import math

import numpy as np

from gruvic import codes

LSB = 1.6 / 256
FRAME = 200e-9
TRACK = 90e-9


def ideal_code(volts, chop, dither, gain=1.0, offset_lsb=0.0):
    """Raw SAR code of the chopped, dithered input, and the logic's mirror."""
    level = chop * volts * gain / LSB + 128 + codes.dither_quarters(dither) / 4 + offset_lsb
    raw = int(min(255, max(0, math.floor(level))))
    return raw if chop > 0 else 255 - raw


class Run:
    """One run folder: logic.vcd, stimulus.txt and run.log."""

    def __init__(self, source, windows, stop):
        self.source = source
        self.windows = windows
        self.stop = stop
        self.events = []
        self.modes = []

    def convert(self, first=226e-9, gain=1.0, offset_lsb=0.0, single=None, swap_chop_flag=False,
                no_mirror=False, wrong_edge=False, bad=None, coarse_dither_up=False):
        """Conversions every 100 ns, alternating B and A, as the logic makes them."""
        rng = np.random.default_rng(7)
        time, channel = first, 1
        while time < self.stop - 120e-9:
            idle = single and single[0] + FRAME < time < single[1] and channel == 1
            chop = int(rng.choice([-1, 1]))
            dither = int(rng.integers(16))
            sampled = time - TRACK if wrong_edge else time
            code = ideal_code(self.source(sampled), chop, dither, gain, offset_lsb)
            # DITHER3 wired to raise the code, where the logic's reader takes it away
            if coarse_dither_up and dither & 8:
                code = max(0, min(255, code + 2 * chop))
            if no_mirror and chop < 0:
                code = 255 - code
            if bad and abs(time - bad[0]) < 1e-12:
                code = max(0, min(255, code + bad[1]))
            flag = -chop if swap_chop_flag else chop
            if not idle:
                self.events.append((time, channel, code, flag, dither))
            time += 100e-9
            channel ^= 1

    def write(self, folder, skip=0.0, length=None):
        """One run folder; a segment holds record times skip to skip + length."""
        folder.mkdir(parents=True, exist_ok=True)
        length = self.stop - skip if length is None else length
        self._vcd(folder / "logic.vcd", skip, length)
        times = np.arange(0, length, 1e-9)
        np.savetxt(folder / "stimulus.txt", np.column_stack([times, [self.source(t + skip) for t in times]]))
        lines = [f"window_{name} = {value:.6e}\n" for name, value in {"skip": skip, **self.windows}.items()]
        (folder / "run.log").write_text("".join(lines))
        return folder

    def _vcd(self, path, skip, length):
        names = ["d_clk", "a21", "b21", "c14", "c13", "c12", "c11", "c10", "c9", "c8", "c7", "c6", "c5", "c4", "c3",
                 "c2", "c1", "c0", "d_mode"]
        codes = {name: chr(33 + index) for index, name in enumerate(names)}
        changes = {}

        def put(time, name, level):
            changes.setdefault(round(time * 1e15), []).append(f"{level}{codes[name]}")

        for time, channel, code, chop, dither in self.events:
            # A segment starts with a reset, and each channel's first
            # conversion after it is not valid.
            time -= skip
            if not 320e-9 < time < length - 120e-9:
                continue
            track = "b21" if channel else "a21"
            put(time - TRACK, track, 1)
            put(time, track, 0)
            strobe = time + 100e-9
            bits = [(code >> (7 - index)) & 1 for index in range(8)]
            for name, level in zip(names[3:11], bits):
                put(strobe, name, level)
            put(strobe, "c6", 1)
            put(strobe + 10e-9, "c6", 0)
            put(strobe, "c5", channel)
            put(strobe, "c4", 1 if chop < 0 else 0)
            for bit in range(4):
                put(strobe, f"c{bit}", (dither >> bit) & 1)
        for time, level in self.modes:
            if 0 < time - skip < length:
                put(time - skip, "d_mode", level)

        lines = ["$timescale 1 fs $end"] + [f"$var wire 1 {codes[name]} {name} $end" for name in names]
        lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{codes[name]}" for name in names] + ["$end"]
        for stamp in sorted(changes):
            lines.append(f"#{stamp}")
            lines += changes[stamp]
        path.write_text("\n".join(lines) + "\n")


def converter_run(**options):
    """The converter deck's stimulus: ramp, 4.6875 MHz sine, dc with a mode change."""
    windows = {"ramp_start": 250e-9, "ramp_stop": 3450e-9, "ramp_count": 32, "sine_start": 3450e-9,
               "sine_freq": 4.6875e6, "sine_count": 32, "hold_start": 6700e-9, "hold_level": 0.2}
    peak, sine_peak = 0.72, 0.70

    def source(time):
        if time < windows["ramp_start"]:
            return -peak
        if time < windows["ramp_stop"]:
            return peak * (2 * (time - windows["ramp_start"]) / (windows["ramp_stop"] - windows["ramp_start"]) - 1)
        if time < windows["hold_start"]:
            return sine_peak * math.sin(2 * math.pi * windows["sine_freq"] * (time - windows["sine_start"]))
        return windows["hold_level"]

    single = options.pop("single", (6900e-9, 7500e-9))
    run = Run(source, windows, 8500e-9)
    run.modes = [(single[0], 1), (single[1], 0)]
    run.convert(single=single, **options)
    return run
