#------------------------------------------------------------------------------
# test_vcd.py  Reader for ngspice's VCD dumps
#------------------------------------------------------------------------------
import pytest

from gruvic import vcd

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_reads_levels_and_edges():
    traces = vcd.read(CASES / "two_wires.vcd")
    clock = traces["d_clk"]
    assert clock.edges() == pytest.approx([5e-9, 15e-9])
    assert clock.edges(rising=False) == pytest.approx([10e-9])
    assert clock.at(5e-9) == 1
    assert clock.at(9.9e-9) == 1
    assert clock.at(10e-9) == 0
    assert traces["c4"].at(20e-9) == 1


def test_unknown_level_is_not_read_as_a_number():
    with pytest.raises(vcd.VcdError):
        vcd.read(CASES / "two_wires.vcd")["c4"].at(1e-9)


@pytest.mark.parametrize("name", ["garbled.vcd", "cut.vcd", "absent.vcd"])
def test_bad_dumps_fail(name):
    with pytest.raises(vcd.VcdError):
        vcd.read(CASES / name)
