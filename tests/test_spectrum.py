#------------------------------------------------------------------------------
# test_spectrum.py  SNDR, fs/2 spur and coherence of model records
#------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from gruvic import spectrum

LENGTH = 1 << 14
BIN = 8027


def quantised_sine(amplitude, tone_bin=BIN, phase=0.3):
    index = np.arange(LENGTH)
    return np.floor(amplitude * np.sin(2 * np.pi * tone_bin * index / LENGTH + phase)) + 0.5


def nyquist(amplitude):
    return amplitude * (-1.0) ** np.arange(LENGTH)


# tones with known answers
def test_ideal_quantised_sine_gives_the_textbook_sndr():
    # -1 dBFS sine through an ideal 8-bit quantiser: 6.02 * 8 + 1.76 - 1 dB
    amplitude = 128 * 10 ** (-1 / 20)
    assert spectrum.sndr_db(quantised_sine(amplitude), BIN) == pytest.approx(6.02 * 8 + 1.76 - 1, abs=0.3)


def test_half_amplitude_loses_six_db():
    full = spectrum.sndr_db(quantised_sine(127), BIN)
    half = spectrum.sndr_db(quantised_sine(63.5), BIN)
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_known_fs2_spur_on_a_tone():
    # 0.128 LSB at fs/2 against a 128 LSB full scale: 20 log(0.128) - 10 log(128^2/2)
    values = 100 * np.sin(2 * np.pi * BIN * np.arange(LENGTH) / LENGTH) + nyquist(0.128)
    expected = -(20 * math.log10(0.128) - 10 * math.log10(128**2 / 2))
    assert spectrum.spur_below_fs_db(values) == pytest.approx(expected, abs=0.01)
    assert spectrum.spur_below_fs_db(values + nyquist(0.128)) == pytest.approx(expected - 6.02, abs=0.01)


def test_dc_record_with_channel_mismatch():
    # channels 0.2 LSB apart give a tone of 0.1 LSB at fs/2
    values = 37.5 + np.where(np.arange(LENGTH) % 2, 0.1, -0.1)
    expected = -(20 * math.log10(0.1) - 10 * math.log10(128**2 / 2))
    assert spectrum.spur_below_fs_db(values) == pytest.approx(expected, abs=0.01)
    assert spectrum.spur_below_fs_db(np.full(LENGTH, 37.5)) > 200


def test_sndr_counts_the_fs2_spur():
    clean = 100 * np.sin(2 * np.pi * BIN * np.arange(LENGTH) / LENGTH)
    spurred = clean + nyquist(1.0)
    # 100^2/2 against 1^2
    assert spectrum.sndr_db(spurred, BIN) == pytest.approx(10 * math.log10(5000), abs=0.01)


# a swapped chop sign
def chopped_dc_record(level, offsets, swap_channel=None, seed=5):
    """Codes of a chopped dc input with a channel offset each, chopped back
    with the sign used, or with one channel's sign swapped."""
    generator = np.random.default_rng(seed)
    signs = generator.choice([-1, 1], LENGTH)
    channel = np.arange(LENGTH) % 2
    raw = np.floor(signs * level + np.take(offsets, channel) + generator.uniform(0, 1, LENGTH)) + 0.5
    used = signs.copy()
    if swap_channel is not None:
        used[channel == swap_channel] *= -1
    return used * raw


def test_swapped_chop_sign_fails_the_spur_row():
    right = chopped_dc_record(20.3, (0.4, -0.3))
    wrong = chopped_dc_record(20.3, (0.4, -0.3), swap_channel=1)
    assert spectrum.spur_below_fs_db(right) > 60
    assert spectrum.spur_below_fs_db(wrong) < 60


# worst of several
def test_worst_spur_in_both_orders():
    assert spectrum.worst_below_fs([72.0, 61.5]) == 61.5
    assert spectrum.worst_below_fs([61.5, 72.0]) == 61.5
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst_below_fs([])


# garbled input
@pytest.mark.parametrize("values", [np.zeros(LENGTH - 1), np.full(8, 1.0), np.zeros((2, LENGTH // 2)),
                                    np.r_[np.zeros(LENGTH - 1), np.nan]])
def test_garbled_records_fail(values):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spur_below_fs_db(values)


@pytest.mark.parametrize("tone_bin", [8192, 8026, 0, LENGTH // 2 + 1])
def test_incoherent_or_outside_bins_fail(tone_bin):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(quantised_sine(100), tone_bin)


def test_no_tone_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.zeros(LENGTH), BIN)


# subtractive dither against the quantiser's error in the channel means
def chopped_channel_means(level, offsets, dithered, seed=3):
    """Output of two chopped channels for a dc level, after each channel's
    chopped mean (what the notch converges to) is taken out, in LSB."""
    generator = np.random.default_rng(seed)
    signs = generator.choice([-1, 1], LENGTH)
    channel = np.arange(LENGTH) % 2
    dither = generator.integers(0, 4, LENGTH) / 4 if dithered else np.zeros(LENGTH)
    # comparator noise of 0.13 LSB smooths the steps, as in the failing case
    held = signs * level + np.take(offsets, channel) + dither + generator.normal(0, 0.13, LENGTH)
    chopped = np.floor(held) + 0.5 - dither
    for index in (0, 1):
        chopped[channel == index] -= chopped[channel == index].mean()
    return signs * chopped


def test_dither_removes_the_dc_spur_of_the_quantiser():
    # 1/4 LSB from a code centre, offsets 0 and 3.1 mV (half an LSB): without
    # dither the channel means differ by about half an LSB, -52 dBFS here
    plain = spectrum.spur_below_fs_db(chopped_channel_means(0.75, (0.0, 0.5), dithered=False))
    dithered = spectrum.spur_below_fs_db(chopped_channel_means(0.75, (0.0, 0.5), dithered=True))
    assert 48 < plain < 58
    assert dithered > 70
