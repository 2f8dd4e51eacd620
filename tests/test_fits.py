#------------------------------------------------------------------------------
# test_fits.py  Line and sine fits with known answers
#------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from gruvic import codes


def test_sine_fit_recovers_a_known_tone():
    times = np.arange(32) * 100e-9 + 6.626e-6
    frequency = 4.6875e6 * 1.003
    values = 127.5 + 90 * np.cos(2 * math.pi * frequency * (times - times[0]) + 0.7)
    fit = codes.sine_fit(times, values, 4.6875e6)
    assert fit.amplitude == pytest.approx(90, rel=1e-6)
    assert fit.frequency == pytest.approx(frequency, rel=1e-7)
    assert fit.phase == pytest.approx(0.7, abs=1e-6)
    assert fit.offset == pytest.approx(127.5, abs=1e-6)
    assert fit.worst_lsb < 1e-6


def test_sine_fit_reports_the_largest_residual_either_sign():
    times = np.arange(32) * 100e-9
    values = 100 * np.sin(2 * math.pi * 4.6875e6 * times)
    for sign in (1, -1):
        bent = values.copy()
        bent[5] += sign * 2.0
        bent[20] -= sign * 0.5
        assert codes.sine_fit(times, bent, 4.6875e6).worst_lsb == pytest.approx(2.0, rel=0.1)


def test_sine_fit_needs_enough_samples():
    with pytest.raises(codes.CodeError):
        codes.sine_fit([0, 1e-7, 2e-7], [1, 2, 3], 1e6)


def item(code):
    return codes.Conversion(0.0, code, 0, 1, 0)


def test_line_fit_gain_and_full_scale():
    volts = np.linspace(-0.7, 0.7, 40)
    found = [item(int(math.floor(v / (1.6 / 256) * 1.1 + 128))) for v in volts]
    fit = codes.line_fit(found, volts)
    assert fit.gain_error_pct == pytest.approx(10, abs=0.3)
    assert fit.full_scale_vpp == pytest.approx(1.6 / 1.1, rel=0.003)
    assert fit.worst_lsb < 0.6


def test_line_fit_leaves_clipped_codes_out():
    volts = np.linspace(-0.9, 0.9, 60)
    found = [item(int(min(255, max(0, math.floor(v / (1.6 / 256) + 128))))) for v in volts]
    assert codes.line_fit(found, volts).worst_lsb < 0.6


def test_line_fit_refuses_a_flat_input():
    with pytest.raises(codes.CodeError):
        codes.line_fit([item(100)] * 20, [0.1] * 20)


def test_dither_is_taken_out_with_the_chop_sign():
    assert codes.Conversion(0, 130, 0, 1, 3).value == pytest.approx(129.25)
    assert codes.Conversion(0, 130, 0, -1, 3).value == pytest.approx(130.75)
