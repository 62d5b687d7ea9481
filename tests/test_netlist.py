# ----------------------------------------------------------------------------
# test_netlist.py    Device walk and stress figures
# ----------------------------------------------------------------------------

import pytest

from epilot import netlist

TEXT = """
.subckt leaf vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xt vdd in mid vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xc out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends leaf
.subckt top vdd vss a y
x1 vdd vss a n1 leaf
x2 vdd vss n1 y leaf
.ends top
"""


def test_walk_names_nodes_as_ngspice_does():
    found = netlist.devices(netlist.read_subcircuits(TEXT), "top", "xdut", ["vdd", "0", "a", "y"])
    assert len(found) == 6
    first = found[0]
    assert (first.path, first.drain, first.gate, first.source) == ("xdut.x1.xn", "xdut.n1", "a", "0")
    assert found[2].source == "xdut.x1.mid"
    assert found[5].drain == "vdd" and found[5].gate == "xdut.n1"


def test_wrong_port_count_and_missing_cell_fail():
    parsed = netlist.read_subcircuits(TEXT)
    with pytest.raises(netlist.NetlistError):
        netlist.devices(parsed, "top", "xdut", ["vdd", "0", "a"])
    with pytest.raises(netlist.NetlistError):
        netlist.devices(parsed, "nokit_cell", "xdut", [])


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read_subcircuits(".subckt open a b\nx1 a b leaf\n")
