#------------------------------------------------------------------------------
# test_converter.py  Code check of the converter bench
#------------------------------------------------------------------------------
import pytest

from gruvic import codes, converter, record, vcd

from synth import converter_run

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def figures(tmp_path, **options):
    return converter.judge(converter_run(**options).write(tmp_path))


def test_ideal_converter_passes(tmp_path):
    result = figures(tmp_path)
    assert result["code_error_lsb"] < 0.6
    assert abs(result["gain_error_pct"]) < 0.5
    assert result["full_scale_vpp"] == pytest.approx(1.6, rel=0.005)
    assert result["mode_errors"] == 0
    assert result["conversions"] > 75


def test_segments_give_the_figures_of_the_whole_record(tmp_path):
    run = converter_run(gain=1.02)
    whole = converter.judge(run.write(tmp_path / "whole"))
    parts = [run.write(tmp_path / name, skip, length) for name, skip, length in record.SEGMENTS]
    split = converter.judge(*parts)
    assert split["conversions"] <= whole["conversions"]
    for name in ("code_error_lsb", "gain_error_pct", "full_scale_vpp", "sine_error_lsb", "mode_errors"):
        assert split[name] == pytest.approx(whole[name], abs=1e-9), name


def test_a_missing_segment_fails(tmp_path):
    run = converter_run()
    parts = [run.write(tmp_path / name, skip, length) for name, skip, length in record.SEGMENTS if name != "sine"]
    with pytest.raises(codes.CodeError):
        converter.judge(*parts)


def test_attenuated_dac_gives_gain_and_clipping_level(tmp_path):
    # C_P/C_T of 4% makes every code step 4% smaller against the input.
    result = figures(tmp_path, gain=1.04)
    assert result["gain_error_pct"] == pytest.approx(4.0, abs=0.3)
    assert result["full_scale_vpp"] == pytest.approx(1.6 / 1.04, rel=0.005)
    assert result["code_error_lsb"] < 0.6


def test_double_gain_is_caught(tmp_path):
    result = figures(tmp_path, gain=2.0)
    assert result["gain_error_pct"] == pytest.approx(100, abs=2)
    assert result["full_scale_vpp"] == pytest.approx(0.8, rel=0.01)


def test_swapped_chop_flag_fails(tmp_path):
    assert figures(tmp_path, swap_chop_flag=True)["code_error_lsb"] > 1


def test_missing_output_mirror_fails(tmp_path):
    assert figures(tmp_path, no_mirror=True)["code_error_lsb"] > 1


def test_coarse_dither_of_the_wrong_sign_fails(tmp_path):
    assert figures(tmp_path, coarse_dither_up=True)["code_error_lsb"] > 1


@pytest.mark.parametrize("chop, dither, value", [(1, 0b0100, 99), (-1, 0b0100, 101), (1, 0b1000, 101),
                                                 (-1, 0b1000, 99), (1, 0b0011, 99.25), (-1, 0b1111, 100.75)])
def test_dither_levels_are_taken_out_with_the_chop_sign(chop, dither, value):
    assert codes.Conversion(0.0, 100, 0, chop, dither).value == value


def test_sampling_on_the_wrong_edge_fails(tmp_path):
    assert figures(tmp_path, wrong_edge=True)["code_error_lsb"] > 1


def test_channel_offset_shows_before_calibration(tmp_path):
    # An offset of 1.5 LSB ahead of the chopper becomes +/-1.5 LSB after it.
    assert figures(tmp_path, offset_lsb=1.5)["code_error_lsb"] > 1


@pytest.mark.parametrize("where, other", [("ramp", "sine"), ("sine", "ramp")])
def test_worst_is_taken_from_either_record(tmp_path, where, other):
    # One code 3 LSB off in one record, the other clean.
    time = 2026e-9 if where == "ramp" else 5026e-9
    result = figures(tmp_path, bad=(time, 3))
    assert result[f"{where}_error_lsb"] > 2
    assert result[f"{other}_error_lsb"] < 0.6
    assert result["code_error_lsb"] == result[f"{where}_error_lsb"]


def test_channel_b_during_single_mode_is_counted(tmp_path):
    run = converter_run(single=(6800e-9, 8200e-9))
    run.modes = [(5800e-9, 1), (8200e-9, 0)]
    result = converter.judge(run.write(tmp_path))
    assert result["mode_errors"] >= 2


def test_missing_conversions_fail(tmp_path):
    run = converter_run()
    run.events = [event for event in run.events if event[0] > 1000e-9]
    with pytest.raises(codes.CodeError):
        converter.judge(run.write(tmp_path))


def test_garbled_dump_fails(tmp_path):
    converter_run().write(tmp_path)
    (tmp_path / "logic.vcd").write_text((CASES / "garbled.vcd").read_text())
    with pytest.raises(vcd.VcdError):
        converter.judge(tmp_path)


def test_cut_dump_fails(tmp_path):
    converter_run().write(tmp_path)
    (tmp_path / "logic.vcd").write_text((CASES / "cut.vcd").read_text())
    with pytest.raises(vcd.VcdError):
        converter.judge(tmp_path)


def test_missing_files_fail_the_command(tmp_path, capsys):
    assert converter.main([str(tmp_path)]) != 0
    assert "error" in capsys.readouterr().err


def test_log_without_windows_fails(tmp_path):
    converter_run().write(tmp_path)
    (tmp_path / "run.log").write_text("power_uw = 50\n")
    with pytest.raises(codes.CodeError):
        converter.judge(tmp_path)


def test_failed_window_measure_fails(tmp_path):
    converter_run().write(tmp_path)
    (tmp_path / "run.log").write_text("window_ramp_start = 2e-07\nwindow_ramp_stop = failed\n")
    with pytest.raises(codes.CodeError):
        converter.judge(tmp_path)
