#------------------------------------------------------------------------------
# test_fingers.py  Parallel fingers of an extracted cell joined
#------------------------------------------------------------------------------
import pytest

from gruvic import fingers

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vssa
X0 a g b vssa sg13_lv_nmos ad=1p pd=5u as=2p ps=9u w=4u l=0.13u pre_layout=0
X1 b g a vssa sg13_lv_nmos ad=3p pd=7u as=1p ps=5u w=4u l=0.13u pre_layout=0
X2 a vssa b vssa sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X3 vssa vssa vssa vssa sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=1u l=0.13u pre_layout=0
X4 a b cap_cmim l=5u w=5u
X5 a g b vssa sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.26u pre_layout=0
Cw0 a b 1.5e-15
.ends cell
"""


def devices(text):
    return {line.split()[0]: line for line in text.split("\n") if line.startswith("X")}


def test_fingers_of_one_device_join_with_areas_by_terminal():
    text, before, after = fingers.merge(NETLIST)
    found = devices(text)
    assert (before, after) == (5, 3)
    assert found["X0"] == ("X0 a g b vssa sg13_lv_nmos w=8u l=0.13u ng=2 ad=2p as=5p pd=10u ps=16u pre_layout=0")
    assert "X1" not in found


def test_other_gate_other_length_and_capacitors_stay_apart():
    found = devices(fingers.merge(NETLIST)[0])
    assert "w=4u" in found["X2"] and "ng=1" in found["X2"]
    assert "l=0.26u" in found["X5"] and "w=4u" in found["X5"]
    assert found["X4"] == "X4 a b cap_cmim l=5u w=5u"
    assert "Cw0 a b 1.5e-15" in fingers.merge(NETLIST)[0]


def test_a_device_shorted_to_one_net_is_dropped():
    assert "X3" not in devices(fingers.merge(NETLIST)[0])


def test_continuation_lines_are_read():
    text = NETLIST.replace("X0 a g b vssa sg13_lv_nmos ad=1p", "X0 a g b vssa sg13_lv_nmos\n+ ad=1p")
    assert fingers.merge(text)[0] == fingers.merge(NETLIST)[0]


@pytest.mark.parametrize("text", [NETLIST.replace(" as=2p", ""), NETLIST.replace("w=4u l=0.13u", "w=4u l=0.13u junk"),
                                  NETLIST.replace("ad=3p", "ad=three"), "* empty\n.subckt cell a\n.ends cell\n"])
def test_garbled_netlists_are_refused(text):
    with pytest.raises(fingers.FingerError):
        fingers.merge(text)


def test_the_command_writes_a_note_and_fails_on_a_missing_file(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    assert fingers.main([str(source), str(tmp_path / "out" / "cell.spice")]) == 0
    lines = (tmp_path / "out" / "cell.spice").read_text().split("\n")
    assert lines[0] == "* cell, extracted by Magic" and "5 MOS devices to 3" in lines[1]
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "x.spice")]) == 1
