#------------------------------------------------------------------------------
# test_record.py  Segments of the converter record
#------------------------------------------------------------------------------
import pytest

from gruvic import codes, record


def write_deck(tmp_path, param=".param skip=0 stop=3500n"):
    (tmp_path / "rig.spice").write_text('.model logic d_cosim simulation="$ROOT/build/logic.so"\n')
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* title\n.include rig.spice\n{param}\n.tran 1n {{stop}} uic\n.end\n")
    return deck


def test_segment_deck_replaces_skip_and_stop_and_reads_includes(tmp_path):
    text = record.deck_text(write_deck(tmp_path), "/project", "/run/header.spice", "/run/cells.spice", 3.2e-6, 3.5e-6)
    lines = text.split("\n")
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert '.model logic d_cosim simulation="/project/build/logic.so"' in lines
    assert ".param skip=3.2e-06 stop=3.5e-06" in lines
    assert "skip=0 " not in text and "$ROOT" not in text and "* title" not in text
    assert text.count(".end") == 1


@pytest.mark.parametrize("param", ["", ".param skip=0 stop=3500n\n.param skip=0 stop=3500n"])
def test_deck_without_exactly_one_segment_line_is_refused(tmp_path, param):
    with pytest.raises(codes.CodeError):
        record.deck_text(write_deck(tmp_path, param), "/project", "h", "n", 0, 1e-6)


def test_failed_power_measure_is_an_error(tmp_path):
    (tmp_path / "run.log").write_text("power_uw = 40.5\n")
    assert record.power(tmp_path) == 40.5
    (tmp_path / "run.log").write_text("power_uw = failed\n")
    with pytest.raises(ValueError):
        record.power(tmp_path)


@pytest.mark.parametrize("line", ["Error: measure  qdd_to  find(AT) : out of interval",
                                  "Cannot open shared library /x/logic.so: no such file",
                                  "window_skip         =   failed",
                                  "doAnalyses: TRAN:  Timestep too small; trouble with node"])
def test_log_lines_that_void_a_segment(line):
    assert record.ERRORS.search(f"Circuit: x\n{line}\n")


def test_clean_log_passes():
    assert not record.ERRORS.search("Circuit: x\npower_uw            =  4.04778e+01\nNo. of Data Rows : 3500\n")
