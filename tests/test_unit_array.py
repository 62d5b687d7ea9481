# ----------------------------------------------------------------------------
# test_unit_array.py    R1 and the loop's target share one unit strip
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from epilot import netlist

ROOT = Path(__file__).resolve().parent.parent


def core_layout():
    spec = importlib.util.spec_from_file_location("epilot_core_layout", ROOT / "layout" / "epilot_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cell(*lines):
    return netlist.read_subcircuits("\n".join([".subckt core cs target vss", *lines, ".ends core"]))


def test_schematic_ratio_is_one_unit_times_counts():
    parsed = netlist.read_files([ROOT / "spice" / "epilot_core.spice"])
    unit, parallel, series = netlist.pair_ratio(parsed, "epilot_core")
    assert unit == (2.0, 8.0)
    assert (parallel, series) == (20, 7)


def test_layout_draws_the_schematic_unit_and_counts():
    layout = core_layout()
    parsed = netlist.read_files([ROOT / "spice" / "epilot_core.spice"])
    unit, parallel, series = netlist.pair_ratio(parsed, "epilot_core")
    assert (layout.SIZES["xr1"]["w"], layout.SIZES["xr1"]["l"]) == unit
    assert (layout.SIZES["xt"]["w"], layout.SIZES["xt"]["l"]) == unit
    assert layout.SIZES["xr1"]["m"] == parallel and layout.SIZES["xt"]["series"] == series
    assert len(layout.TARGET_CHAIN) == series and sorted(layout.TARGET_CHAIN) == sorted(-s for s in layout.TARGET_CHAIN)


def test_bias_block_holds_no_ratio_resistor():
    text = (ROOT / "spice" / "epilot_bias.spice").read_text()
    assert netlist.GENERIC_POLY not in text


def test_extracted_form_with_separate_strips_counts_alike():
    parsed = cell("X1 cs vss sky130_fd_pr__res_generic_po w=2 l=8",
                  "X2 vss cs sky130_fd_pr__res_generic_po w=2 l=8",
                  "X3 cs vss sky130_fd_pr__res_generic_po w=2 l=8 r={2*rcp1/5}",
                  "X4 n1 target sky130_fd_pr__res_generic_po w=2 l=8",
                  "X5 n1 vss sky130_fd_pr__res_generic_po w=2 l=8",
                  "X6 vss vss sky130_fd_pr__res_generic_po w=2 l=8")
    assert netlist.pair_ratio(parsed, "core") == ((2.0, 8.0), 3, 2)


@pytest.mark.parametrize("lines, words", [
    (["xr1 cs vss sky130_fd_pr__res_generic_po w=2 l=8 m=20",
      "xt1 target vss sky130_fd_pr__res_generic_po w=1 l=8"], "different strips"),
    (["xr1 cs vss sky130_fd_pr__res_generic_po w=2 l=8 m=20",
      "xt1 target n1 sky130_fd_pr__res_generic_po w=2 l=8"], "branches or ends"),
    (["xr1 cs vss sky130_fd_pr__res_generic_po w=2 l=8 m=20",
      "xt1 target n1 sky130_fd_pr__res_generic_po w=2 l=8",
      "xt2 n1 vss sky130_fd_pr__res_generic_po w=2 l=8",
      "xt3 n1 vss sky130_fd_pr__res_generic_po w=2 l=8"], "branches or ends"),
    (["xt1 target vss sky130_fd_pr__res_generic_po w=2 l=8"], "no strip between"),
    (["xr1 cs vss sky130_fd_pr__res_generic_po w=2 l=eight m=20"], "readable"),
    (["xr1 cs sky130_fd_pr__res_generic_po w=2 l=8"], "two nodes"),
])
def test_mixed_units_broken_chains_and_garbled_strips_fail(lines, words):
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.pair_ratio(cell(*lines), "core")


def test_missing_cell_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.pair_ratio(cell("xr1 cs vss sky130_fd_pr__res_generic_po w=2 l=8"), "nokit_core")


def test_command_prints_the_ratio_and_fails_on_a_missing_file(capsys):
    assert netlist.main([str(ROOT / "spice" / "epilot_core.spice"), "epilot_core"]) == 0
    assert "pair_ratio = 140 " in capsys.readouterr().out
    assert netlist.main([str(ROOT / "spice" / "nokit_core.spice"), "epilot_core"]) == 1
