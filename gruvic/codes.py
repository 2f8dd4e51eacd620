#------------------------------------------------------------------------------
# codes.py  Conversions read from the logic and judged
#------------------------------------------------------------------------------
"""Codes of the converter bench, and their fits against the input."""

from dataclasses import dataclass

import numpy as np

from . import vcd

LSB_V = 1.6 / 256
CODES = 256


class CodeError(ValueError):
    """The record can't be judged: too few conversions, or one unreadable."""


@dataclass(frozen=True)
class Conversion:
    sample_time: float
    code: int
    channel: int
    chop: int
    dither: int

    @property
    def value(self):
        """Code with the dither taken out, in LSB; the chop sign flips it."""
        return self.code - self.chop * dither_quarters(self.dither) / 4


def dither_quarters(bits):
    """Dither level in quarter LSB: DITHER0 to DITHER2 add 1/4, 1/2 and 1 LSB,
    DITHER3 takes 1 LSB away."""
    return (bits & 1) + 2 * ((bits >> 1) & 1) + 4 * ((bits >> 2) & 1) - 4 * ((bits >> 3) & 1)


#------------------------------------------------------------------------------
# Reading the logic's outputs
#------------------------------------------------------------------------------
CODE_BITS = ["c14", "c13", "c12", "c11", "c10", "c9", "c8", "c7"]
SIGNALS = {"valid": "c6", "channel": "c5", "chop": "c4",
           "dither3": "c3", "dither2": "c2", "dither1": "c1", "dither0": "c0",
           "track_a": "a21", "track_b": "b21", "mode": "d_mode"}


def conversions(traces):
    """Every strobed code, with its channel, chop sign, dither and sampling time.

    A code is strobed one clock after it is registered, 100 ns after its
    channel's TRACK fell, so the sampling time is that channel's last fall of
    TRACK before the strobe.
    """
    missing = [name for name in CODE_BITS + list(SIGNALS.values()) if name not in traces]
    if missing:
        raise CodeError(f"the dump lacks {', '.join(missing)}")
    signal = {key: traces[name] for key, name in SIGNALS.items()}
    falls = {0: signal["track_a"].edges(rising=False), 1: signal["track_b"].edges(rising=False)}

    found = []
    for strobe in signal["valid"].edges():
        try:
            code = sum(traces[name].at(strobe) << (7 - index) for index, name in enumerate(CODE_BITS))
            channel = signal["channel"].at(strobe)
            chop = -1 if signal["chop"].at(strobe) else 1
            dither = sum(signal[f"dither{bit}"].at(strobe) << bit for bit in range(4))
        except vcd.VcdError as error:
            raise CodeError(f"unreadable code at {strobe:g} s: {error}") from None
        before = [time for time in falls[channel] if time < strobe]
        if not before:
            raise CodeError(f"a code of channel {'AB'[channel]} at {strobe:g} s has no sampling instant")
        found.append(Conversion(before[-1], code, channel, chop, dither))
    return found


def between(found, start, stop):
    return [item for item in found if start <= item.sample_time < stop]


#------------------------------------------------------------------------------
# Fits
#------------------------------------------------------------------------------
@dataclass(frozen=True)
class LineFit:
    """value = offset + slope * volts, in LSB and LSB per volt."""

    offset: float
    slope: float
    worst_lsb: float

    @property
    def gain_error_pct(self):
        return 100 * (self.slope * LSB_V - 1)

    @property
    def full_scale_vpp(self):
        return CODES / self.slope


def unclipped(found):
    return [item for item in found if 0 < item.code < CODES - 1]


def line_fit(found, volts, least=8):
    """Fits the dithered-out codes to the input by least squares; clipped codes are left out."""
    pairs = [(item.value, level) for item, level in zip(found, volts) if 0 < item.code < CODES - 1]
    if len(pairs) < least:
        raise CodeError(f"only {len(pairs)} unclipped conversions to fit a line to, at least {least} needed")
    values, levels = np.array(pairs).T
    if np.ptp(levels) <= 0:
        raise CodeError("the input does not move, so no gain can be fitted")
    slope, offset = np.polyfit(levels, values, 1)
    residual = values - (offset + slope * levels)
    return LineFit(float(offset), float(slope), float(np.max(np.abs(residual))))


@dataclass(frozen=True)
class SineFit:
    """value = offset + amplitude * cos(2 pi frequency t + phase)."""

    amplitude: float
    frequency: float
    phase: float
    offset: float
    worst_lsb: float


def sine_fit(times, values, frequency, rounds=8):
    """Four-parameter sine fit (IEEE 1057), starting from a known frequency."""
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    if len(times) < 8 or len(times) != len(values):
        raise CodeError(f"{len(times)} samples and {len(values)} values can't be fitted to a sine")
    times = times - times[0]

    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * times), np.sin(omega * times), np.ones_like(times)])
    (a, b, c), *_ = np.linalg.lstsq(basis, values, rcond=None)
    for _ in range(rounds):
        basis = np.column_stack([np.cos(omega * times), np.sin(omega * times), np.ones_like(times),
                                 times * (b * np.cos(omega * times) - a * np.sin(omega * times))])
        (a, b, c, step), *_ = np.linalg.lstsq(basis, values, rcond=None)
        omega += step
    basis = np.column_stack([np.cos(omega * times), np.sin(omega * times), np.ones_like(times)])
    (a, b, c), *_ = np.linalg.lstsq(basis, values, rcond=None)

    residual = values - basis @ np.array([a, b, c])
    return SineFit(float(np.hypot(a, b)), float(omega / (2 * np.pi)), float(np.arctan2(-b, a)),
                   float(c), float(np.max(np.abs(residual))))
