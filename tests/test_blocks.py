#------------------------------------------------------------------------------
# test_blocks.py  Model parameters from the block simulations
#------------------------------------------------------------------------------
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from gruvic import blocks

CASES = Path(__file__).parent / "cases"
OMEGA = 2 * np.pi * blocks.FREQUENCY_HZ
AMPLITUDE = 0.8 * 10 ** (-1 / 20)
KNOWN = {"straight": [-0.1, 0.05, 0.03, -0.09, 0.5, -0.04],
         "crossed": [-0.08, -0.01, -0.02, 0.04, -0.49, -0.05]}


def instants(count, sign, start=0.3):
    """x, xdot and the held value of 'count' instants spread over the sine,
    with the known error of that sign."""
    phase = start + np.arange(count) * 2 * np.pi * 0.196
    x = AMPLITUDE * np.sin(phase)
    xdot = OMEGA * AMPLITUDE * np.cos(phase)
    name = "straight" if sign > 0 else "crossed"
    error = blocks.design(x, xdot) @ np.array(KNOWN[name])
    return x, xdot, sign * x + error / 1e3


def both_signs(count=12):
    columns = [(np.full(count, sign), *instants(count, sign, start)) for sign, start in ((1, 0.3), (-1, 1.1))]
    return [np.concatenate(parts) for parts in zip(*columns)]


#------------------------------------------------------------------------------
# Sampling fit
#------------------------------------------------------------------------------
def test_fit_recovers_known_coefficients():
    fitted = blocks.sampling(*both_signs())
    for name in ("straight", "crossed"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-9)
        assert fitted["rms_residual_mv"][name] < 1e-9
        assert fitted["points"][name] == 12.0


def test_swapped_chop_sign_is_detected():
    sign, x, xdot, y = both_signs()
    with pytest.raises(blocks.BlockError, match="swapped"):
        blocks.sampling(-sign, x, xdot, y)

    # The fit itself, given the swapped sign, lands far from the truth.
    chosen = sign > 0
    coefficients, _ = blocks.fit(x[chosen], xdot[chosen], 1e3 * (y[chosen] + x[chosen]))
    assert coefficients[1] == pytest.approx(2e3 * 0.8, rel=1e-3)
    assert coefficients != pytest.approx(KNOWN["straight"], abs=1)


def test_too_few_points_are_refused():
    sign, x, xdot, y = both_signs(11)
    with pytest.raises(blocks.BlockError, match="at least 12"):
        blocks.sampling(sign, x, xdot, y)


def test_instants_on_one_slope_are_refused():
    phase = np.linspace(-0.3, 0.3, 16)
    x, xdot = AMPLITUDE * np.sin(phase), OMEGA * AMPLITUDE * np.cos(phase)
    with pytest.raises(blocks.BlockError, match="determine"):
        blocks.fit(x, xdot, np.zeros(16))


def test_schedule_difference_is_the_rms_over_the_sine():
    other = copy.deepcopy(KNOWN)
    other["straight"][0] += 0.1
    other["crossed"][4] += 0.2
    difference = blocks.schedule_difference(KNOWN, other)
    assert difference["straight"] == pytest.approx(0.1, rel=1e-9)
    # r runs over the sine with amplitude 10^(-1/20), so its rms is that over sqrt(2)
    assert difference["crossed"] == pytest.approx(0.2 * 10 ** (-1 / 20) / np.sqrt(2), rel=1e-6)


#------------------------------------------------------------------------------
# Sampling record
#------------------------------------------------------------------------------
def write_record(path, held_error=0.0, garble=False):
    """A record as the sampling deck writes it: TRACK falls at 50, 90, ... ns,
    CHOP is high from 125 ns on, and the top plates hold s*x + held_error
    from each sampling instant on."""
    time = np.arange(0, 295e-9, 0.05e-9)
    track = np.interp(time - 30e-9, [0, 0.1e-9, 20e-9, 20.1e-9, 40e-9], [0, 1.2, 1.2, 0, 0], period=40e-9)
    track[time < 30e-9] = 0
    chop = np.where(time >= 125e-9, 1.2, 0.0)
    source = AMPLITUDE * np.sin(OMEGA * time + 0.4)
    falls = 50.05e-9 + 40e-9 * np.arange(6)
    held = np.zeros_like(time)
    for fall in falls:
        sign = -1 if fall > 125e-9 else 1
        held[time >= fall] = sign * AMPLITUDE * np.sin(OMEGA * fall + 0.4) + held_error
    table = np.column_stack([time, track, time, chop, time, source, time, held])
    lines = [" ".join(f"{value:.12e}" for value in row) for row in table]
    if garble:
        lines[500] = lines[500][:30] + " nan garbage"
    path.write_text("\n".join(lines) + "\n")
    return falls


def test_record_gives_sign_source_slope_and_held_value(tmp_path):
    falls = write_record(tmp_path / "sampling.txt", held_error=0.2e-3)
    sign, x, xdot, y = blocks.read_sampling(tmp_path / "sampling.txt")

    # The first instant follows power-up and the last ends less than 8 ns
    # before the record does, so both are left out.
    expected = falls[1:]
    assert list(sign) == [1, -1, -1, -1, -1]
    assert x == pytest.approx(AMPLITUDE * np.sin(OMEGA * expected + 0.4), abs=1e-7)
    assert xdot == pytest.approx(OMEGA * AMPLITUDE * np.cos(OMEGA * expected + 0.4), rel=1e-4, abs=1e2)
    assert 1e3 * (y - sign * x) == pytest.approx(np.full(5, 0.2), abs=1e-3)


@pytest.mark.parametrize("name", ["sampling_garbled.txt", "sampling_missing.txt"])
def test_garbled_or_missing_record_is_refused(name):
    with pytest.raises(blocks.BlockError):
        blocks.read_sampling(CASES / name)


def test_record_with_a_nan_is_refused(tmp_path):
    write_record(tmp_path / "sampling.txt", garble=True)
    with pytest.raises(blocks.BlockError):
        blocks.read_sampling(tmp_path / "sampling.txt")


def test_record_whose_source_is_not_the_sine_is_refused(tmp_path):
    write_record(tmp_path / "sampling.txt")
    table = np.loadtxt(tmp_path / "sampling.txt")
    table[:, 5] += 1e-3 * np.sin(3 * OMEGA * table[:, 0])
    np.savetxt(tmp_path / "sampling.txt", table)
    with pytest.raises(blocks.BlockError, match="sine"):
        blocks.read_sampling(tmp_path / "sampling.txt")


#------------------------------------------------------------------------------
# Comparator noise
#------------------------------------------------------------------------------
def test_white_noise_through_the_window():
    frequency = np.logspace(0, 12, 12 * 40 + 1)
    window = 100e-12
    density = np.full_like(frequency, 3e-9)
    expected = 3e-9 / np.sqrt(2 * window)
    assert blocks.integrated_noise(frequency, density, window) == pytest.approx(expected, rel=0.01)
    assert blocks.integrated_noise(frequency, 2 * density, window) == pytest.approx(2 * expected, rel=0.01)
    assert blocks.integrated_noise(frequency, density, window / 2) == pytest.approx(np.sqrt(2) * expected, rel=0.01)


def test_flicker_noise_is_integrated_from_the_band_edge():
    frequency = np.logspace(0, 6, 241)
    density = 1e-6 / np.sqrt(frequency)
    # K/f from 1 Hz to 1 MHz is K*ln(1e6); the window is flat there
    expected = 1e-6 * np.sqrt(np.log(1e6))
    assert blocks.integrated_noise(frequency, density, 1e-12) == pytest.approx(expected, rel=1e-3)


def test_noise_table_must_cover_the_band(tmp_path):
    frequency = np.logspace(0, 11, 111)
    np.savetxt(tmp_path / "noise.txt", np.column_stack([frequency, np.full(111, 3e-9)]))
    with pytest.raises(blocks.BlockError, match="cover"):
        blocks.read_noise(tmp_path / "noise.txt")


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_missing.txt"])
def test_garbled_or_missing_noise_table_is_refused(name):
    with pytest.raises(blocks.BlockError):
        blocks.integrated_noise(*blocks.read_noise(CASES / name), 100e-12)


def test_negative_density_or_window_is_refused():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(blocks.BlockError):
        blocks.integrated_noise(frequency, -np.ones(31), 1e-10)
    with pytest.raises(blocks.BlockError):
        blocks.integrated_noise(frequency, np.ones(31), 0)


#------------------------------------------------------------------------------
# Logs and decks
#------------------------------------------------------------------------------
def test_figures_reads_each_name_once():
    text = "offset_a_mv = -1.65096\noffset_b_mv = 2.5\nheld = 1\n"
    assert blocks.figures(text, ["offset_a_mv", "offset_b_mv"]) == {"offset_a_mv": -1.65096, "offset_b_mv": 2.5}


@pytest.mark.parametrize("text", ["offset_a_mv = unresolved\n", "other = 1\n",
                                  "offset_a_mv = 1\noffset_a_mv = 2\n", "offset_a_mv = nan\n"])
def test_figures_refuses_missing_repeated_or_unreadable_values(text):
    with pytest.raises(blocks.BlockError):
        blocks.figures(text, ["offset_a_mv"])


def test_deck_text_sets_parameters_and_reads_includes(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a b\nr1 a b 1\n.ends cell\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include cell.spice\n.param track_time     = 20n\n.param count = 25\n.end\n")
    text = blocks.deck_text(deck, "/project", "/run/header.spice", "/run/cells.spice", {"track_time": "90n"})
    lines = text.split("\n")
    assert lines[:3] == ["title line", '.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert ".param track_time = 90n" in lines and ".param count = 25" in lines
    assert ".subckt cell a b" in lines and text.count(".end\n") == 1
    with pytest.raises(blocks.BlockError):
        blocks.deck_text(deck, "/project", "h", "n", {"hold_time": "110n"})


def test_model_decks_hold_the_parameters_that_the_check_sets():
    for name in [*blocks.REAL_SCHEDULE, "phase"]:
        text = blocks.deck_text(blocks.DECKS / "sampling.sp", blocks.DECKS.parent.parent, "h", "n", {name: "1"})
        assert f".param {name} = 1" in text


#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------
def parameters():
    side = {"weights_lsb": [0.967, 1.93, 3.87, 7.74, 15.5, 31.0, 61.9], "dither_lsb": [0.242, 0.484, 0.967, 1.934],
            "cp_ratio_pct": 3.38}
    return {"corner": "typ", "seed": 0.0,
            "comparator": {"offset_a_mv": -1.6, "offset_b_mv": 2.1, "noise_mv": 0.22, "noise_note": "estimate"},
            "cdac": {"a": copy.deepcopy(side), "b": copy.deepcopy(side)},
            "sampling": {"straight": KNOWN["straight"], "crossed": KNOWN["crossed"],
                         "rms_residual_mv": {"straight": 0.005, "crossed": 0.004},
                         "points": {"straight": 12.0, "crossed": 12.0}}}


def test_writer_round_trip(tmp_path):
    path = blocks.write(tmp_path, parameters())
    assert json.loads(path.read_text()) == parameters()


@pytest.mark.parametrize("cut", [("comparator", "noise_mv"), ("cdac", "b"), ("sampling", "points"), ("seed",)])
def test_writer_refuses_a_missing_key(tmp_path, cut):
    params = parameters()
    place = params
    for key in cut[:-1]:
        place = place[key]
    del place[cut[-1]]
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.write(tmp_path, params)
    assert not (tmp_path / "params.json").exists()


@pytest.mark.parametrize("change", ["int", "short", "nan", "extra"])
def test_writer_refuses_wrong_values(tmp_path, change):
    params = parameters()
    if change == "int":
        params["sampling"]["points"]["straight"] = 12
    elif change == "short":
        params["cdac"]["a"]["weights_lsb"].pop()
    elif change == "nan":
        params["comparator"]["offset_a_mv"] = float("nan")
    else:
        params["comparator"]["decision_ns"] = 0.6
    with pytest.raises(blocks.BlockError):
        blocks.write(tmp_path, params)


def test_parasitic_ratio_from_the_largest_weight():
    found = {f"weight{bit}_a_lsb": 2.0 ** bit for bit in range(6)}
    found.update({"weight6_a_lsb": 64 / 1.04, "dither0_a_lsb": 0.25, "dither1_a_lsb": 0.5,
                  "dither2_a_lsb": 1.0, "dither3_a_lsb": 2.0})
    side = blocks.cdac_side(found, "a")
    assert side["cp_ratio_pct"] == pytest.approx(4.0)
    assert side["dither_lsb"] == [0.25, 0.5, 1.0, 2.0]
