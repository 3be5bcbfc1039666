import pytest

from madra import fingers

NETLIST = """\
.subckt core a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X3 a vdd b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=1
X5 a b vss sky130_fd_pr__res_high_po_0p35 l=25
Cw0 a b 1.5e-15
.ends core
"""


def parse(line):
    words = line.split()
    return words[:6], dict(word.split("=") for word in words[6:])


def test_three_fingers_in_either_orientation_become_one_device():
    lines = fingers.merge(NETLIST.splitlines())
    merged = [line for line in lines if line.startswith("X0 ")]
    assert len(merged) == 1 and not any(line.startswith(("X1 ", "X2 ")) for line in lines)
    nets, params = parse(merged[0])
    assert nets[1:5] == ["a", "g", "b", "vss"]
    assert params["m"] == "3" and params["mult"] == "3"
    # net a holds 0.58 + 0.29 + 0.29 of area over three fingers, net b 0.29 + 0.29 + 0.58
    assert float(params["ad"]) * 3 == pytest.approx(1.16)
    assert float(params["as"]) * 3 == pytest.approx(1.16)
    assert float(params["pd"]) * 3 == pytest.approx(9.16, rel=1e-5)


def test_other_gates_widths_and_elements_pass_through():
    lines = fingers.merge(NETLIST.splitlines())
    for name in ("X3 ", "X4 ", "X5 ", "Cw0 "):
        line = next(line for line in lines if line.startswith(name))
        assert "m=" not in line.split()[-1] or name == "X0 "
    assert lines[0] == ".subckt core a b g vdd vss" and lines[-1] == ".ends core"
    assert sum(1 for line in lines if line.startswith("X")) == 4


def test_a_shorted_finger_splits_its_net_between_drain_and_source():
    lines = fingers.merge(["X0 a g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1",
                           "X1 a g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1"])
    _, params = parse(lines[0])
    assert float(params["ad"]) == pytest.approx(1.0) and float(params["as"]) == pytest.approx(1.0)


@pytest.mark.parametrize("line", ["X0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2",
                                  "X0 a g b vss sky130_fd_pr__nfet_01v8 w=2",
                                  "X0 a g b sky130_fd_pr__nfet_01v8 w=2 l=1",
                                  "X0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=1 junk"])
def test_garbled_transistors_fail(line):
    with pytest.raises(ValueError):
        fingers.merge([line])


def test_command_fails_on_a_missing_file(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
