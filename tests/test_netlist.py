import pytest

from kindly_load.netlist import NetlistError, read_subcircuits, split_instance

TEXT = """* two cells
.subckt pair a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 W=2
+ l = 4   $ continued
.ends pair
.subckt Top x
Xp x Y pair
.ends
"""


def test_cells_ports_and_continuations():
    cells = read_subcircuits(TEXT)
    assert list(cells) == ["pair", "Top"]
    ports, elements = cells["pair"]
    assert ports == ["a", "b"]
    assert elements == [(3, ["XM1", "a", "b", "0", "0", "sky130_fd_pr__nfet_01v8", "W=2", "l=4"])]
    assert cells["Top"][1] == [(7, ["Xp", "x", "Y", "pair"])]


def test_case_is_kept_unless_asked():
    assert "Top" in read_subcircuits(TEXT)
    lowered = read_subcircuits(TEXT, lower=True)
    assert "top" in lowered and lowered["top"][1][0][1] == ["xp", "x", "y", "pair"]


def test_split_instance():
    nodes, model, parameters = split_instance(["XM1", "a", "b", "0", "0", "sky130_fd_pr__nfet_01v8", "W=2", "l=4"])
    assert nodes == ["a", "b", "0", "0"]
    assert model == "sky130_fd_pr__nfet_01v8"
    assert parameters == {"w": "2", "l": "4"}


@pytest.mark.parametrize("text, reason", [
    ("+ w=1\n", "continuation with no line before it"),
    (".ends\n", ".ends outside a subcircuit"),
    (".subckt a\n.subckt b\n.ends\n", ".subckt inside a"),
    (".subckt a\n.ends\n.subckt a\n.ends\n", "a is defined twice"),
    (".subckt a x\nX1 x b\n", "a has no .ends"),
    (".subckt\n.ends\n", ".subckt with no name"),
])
def test_garbled_netlists_fail(text, reason):
    with pytest.raises(NetlistError, match=reason):
        read_subcircuits(text)


def test_instance_without_model_fails():
    with pytest.raises(NetlistError, match="X1 has no model"):
        split_instance(["X1", "w=1"])
