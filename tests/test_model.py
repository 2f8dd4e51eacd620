#------------------------------------------------------------------------------
# test_model.py  Converter model: codes, output chopper, notch and records
#------------------------------------------------------------------------------
import copy
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gruvic import model

EXECUTABLE = Path(__file__).parent.parent / model.EXECUTABLE
LSB_V = 1.6 / 256

IDEAL = {
    "comparator": {"offset_a_mv": 0.0, "offset_b_mv": 0.0, "noise_mv": 0.0},
    "cdac": {channel: {"weights_lsb": [2.0**k for k in range(7)], "dither_lsb": [0.25, 0.5, 1.0, -1.0]} for channel in "ab"},
    "sampling": {"straight": [0.0] * 6, "crossed": [0.0] * 6},
}

pytestmark = pytest.mark.skipif(not EXECUTABLE.exists(), reason="build/model/gruvic_model is built by make test")


def convert_list(tmp_path, rows, params=IDEAL):
    listing = tmp_path / "list.txt"
    listing.write_text("".join(f"{channel} {x:.9g} 0 {chop} {dither}\n" for channel, x, chop, dither in rows))
    out = tmp_path / "codes.txt"
    subprocess.run([str(EXECUTABLE), *model.plusargs(params, 1), "+record=list", f"+list={listing}", f"+out={out}"],
                   check=True, capture_output=True)
    return [int(line) for line in out.read_text().split()]


# codes of an ideal channel
@pytest.mark.parametrize("chop", [0, 1])
def test_code_centres_convert_to_their_codes(tmp_path, chop):
    codes = [0, 1, 37, 127, 128, 200, 254, 255]
    rows = [(0, (code - 127.5) * LSB_V, chop, 0) for code in codes]
    assert convert_list(tmp_path, rows) == codes


@pytest.mark.parametrize("chop", [0, 1])
def test_over_range_clips_without_wrapping(tmp_path, chop):
    assert convert_list(tmp_path, [(1, 1.0, chop, 0), (1, -1.0, chop, 0)]) == [255, 0]


def test_dither_moves_the_code_by_its_steps(tmp_path):
    # 0.3 LSB below a threshold: DITHER0 (1/4 LSB) stays, DITHER1 (1/2 LSB)
    # crosses it, DITHER2 (1 LSB) too, DITHER3 (-1 LSB) falls one code, all
    # four (+0.75 LSB) cross it
    x = (128 - 128 - 0.3) * LSB_V
    dithers = [0, 1, 2, 4, 8, 15]
    assert convert_list(tmp_path, [(0, x, 0, dither) for dither in dithers]) == [127, 127, 128, 128, 126, 128]


def test_comparator_offset_shifts_the_codes(tmp_path):
    # a threshold 2 LSB up reads the input 2 LSB low; under the crossed chopper, 2 LSB high
    params = copy.deepcopy(IDEAL)
    params["comparator"]["offset_a_mv"] = 2 * 1e3 * LSB_V
    x = (100 - 127.5) * LSB_V
    assert convert_list(tmp_path, [(0, x, 0, 0), (0, x, 1, 0), (1, x, 0, 0)], params) == [98, 102, 100]


def test_weight_error_moves_the_codes_it_should(tmp_path):
    # weight 6 one LSB short moves its thresholds towards mid-scale, so codes
    # above mid-scale read one high and codes below one low
    params = copy.deepcopy(IDEAL)
    params["cdac"]["a"]["weights_lsb"][6] = 63.0
    rows = [(0, (code - 127.5) * LSB_V, 0, 0) for code in (60, 170)]
    assert convert_list(tmp_path, rows, params) == [59, 171]


def test_garbled_list_stops_the_model(tmp_path):
    listing = tmp_path / "list.txt"
    listing.write_text("0 0.1 0 0 0\n0 zero 0 0 0\n")
    result = subprocess.run([str(EXECUTABLE), *model.plusargs(IDEAL, 1), "+record=list", f"+list={listing}",
                             f"+out={tmp_path / 'codes.txt'}"], capture_output=True)
    assert result.returncode != 0


def test_missing_parameter_is_refused():
    params = copy.deepcopy(IDEAL)
    del params["cdac"]["b"]["dither_lsb"]
    with pytest.raises(model.ModelError):
        model.plusargs(params, 1)


# notch
def test_notch_converges_at_its_step(tmp_path):
    # 0.5 LSB threshold on A, dc input: after n conversions of A the estimate
    # is -0.5 (1 - (1 - 2^-18)^n)
    params = copy.deepcopy(IDEAL)
    params["comparator"]["offset_a_mv"] = 0.5 * 1e3 * LSB_V
    count = 1 << 20
    _, estimates = model.run_record(EXECUTABLE, model.plusargs(params, 1), tmp_path, "dc", "interleaved",
                                    {"input": "dc", "level_v": 0.3 * LSB_V}, count, 1 << 10)
    expected = -0.5 * (1 - (1 - 2.0**-18) ** (count // 2))
    assert estimates["a"] == pytest.approx(expected, abs=0.01)
    assert abs(estimates["b"]) < 0.01


def test_notch_removes_a_chopped_offset(tmp_path):
    params = copy.deepcopy(IDEAL)
    params["comparator"]["offset_a_mv"] = 0.6 * 1e3 * LSB_V
    params["comparator"]["offset_b_mv"] = -0.4 * 1e3 * LSB_V
    params["comparator"]["noise_mv"] = 0.8
    table, _ = model.run_record(EXECUTABLE, model.plusargs(params, 1), tmp_path, "dc", "interleaved",
                                {"input": "dc", "level_v": 10.2 * LSB_V}, 1 << 22, 1 << 14)
    corrected, uncorrected = table[:, 5] / 16, table[:, 6] / 16
    # centred on the input, 10.2 LSB above mid-scale (127.5)
    assert corrected.mean() == pytest.approx(137.7, abs=0.05)
    # the chopped offsets, 0.6 and 0.4 LSB, leave the noise power
    assert np.var(uncorrected) - np.var(corrected) == pytest.approx((0.6**2 + 0.4**2) / 2, abs=0.03)


def test_corrected_output_saturates_beyond_full_scale(tmp_path):
    # 1 V is beyond the range whatever the dither: the corrected code must sit
    # at its top (4095 sixteenths), never wrap to the bottom
    table, _ = model.run_record(EXECUTABLE, model.plusargs(IDEAL, 1), tmp_path, "over", "interleaved",
                                {"input": "dc", "level_v": 1.0}, 1 << 12, 1 << 8)
    assert table[:, 5].min() > 3900
    table, _ = model.run_record(EXECUTABLE, model.plusargs(IDEAL, 1), tmp_path, "under", "interleaved",
                                {"input": "dc", "level_v": -1.0}, 1 << 12, 1 << 8)
    assert table[:, 5].max() < 200


# records
def test_truncated_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("".join(f"{index} 0 0 0 128 2048 2048\n" for index in range(4090, 4095)))
    with pytest.raises(model.ModelError):
        model.read_record(path, 4096, 8)


def test_record_out_of_order_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("".join(f"{index} 0 0 0 128 2048 2048\n" for index in [4088, 4089, 4090, 4092, 4091, 4093,
                                                                           4094, 4095]))
    with pytest.raises(model.ModelError):
        model.read_record(path, 4096, 8)
