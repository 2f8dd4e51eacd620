#------------------------------------------------------------------------------
# spectrum.py  Coherent spectra of converter records
#------------------------------------------------------------------------------
"""SNDR and the fs/2 spur of a coherently sampled record.

Values are in LSB. Full scale is a sine of 128 LSB peak, so a figure in
dBFS is its power against 128^2/2. The record takes no window: its tone must
sit on a bin that shares no factor with the record length, which
coherent() checks.
"""

import math

import numpy as np

FULL_SCALE_LSB = 128.0


class SpectrumError(ValueError):
    """The record can't be measured: too short, not finite, or not coherent."""


def record(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 16 or len(values) & (len(values) - 1):
        raise SpectrumError(f"a record of {values.shape} values; a power of two of at least 16 is needed")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds values that are not finite")
    return values


def coherent(tone_bin, length):
    """The tone's bin, checked to repeat over the record with no leakage."""
    if not 0 < tone_bin < length // 2:
        raise SpectrumError(f"bin {tone_bin} is outside 1 to {length // 2 - 1}")
    if math.gcd(tone_bin, length) != 1:
        raise SpectrumError(f"bin {tone_bin} shares a factor with {length}, so the record repeats early")
    return tone_bin


def powers(values):
    """One-sided power a bin, in LSB^2; bin k's sine of amplitude A gives A^2/2."""
    values = record(values)
    length = len(values)
    spectrum = np.abs(np.fft.rfft(values)) ** 2 / length**2
    spectrum[1:length // 2] *= 2
    return spectrum


def dbfs(power):
    return 10 * math.log10(max(power, 1e-300) / (FULL_SCALE_LSB**2 / 2))


def sndr_db(values, tone_bin):
    """Signal against everything else but dc, the fs/2 bin included."""
    spectrum = powers(values)
    coherent(tone_bin, 2 * (len(spectrum) - 1))
    signal = spectrum[tone_bin]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise SpectrumError(f"no tone in bin {tone_bin}")
    return 10 * math.log10(signal / max(rest, 1e-300))


def spur_below_fs_db(values):
    """Power in the fs/2 bin, in dB below full scale (a positive number)."""
    return -dbfs(powers(values)[-1])


def worst_below_fs(figures):
    """The spur closest to full scale of several records."""
    figures = list(figures)
    if not figures:
        raise SpectrumError("no records to pick a worst from")
    return min(figures)
