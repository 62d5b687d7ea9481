# ----------------------------------------------------------------------------
# test_mim_overlap.py    Removal of Magic's excess MIM plate capacitance
# ----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
sys.path.insert(0, str(LAYOUT))
SPEC = importlib.util.spec_from_file_location("mim_overlap", LAYOUT / "mim_overlap.py")
mim_overlap = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mim_overlap)

HEAD = "* core, extracted by Magic\n.subckt core tankp tankn x3p x3n vss"
TAIL = ".ends core\n"
EXCESS = "cap_12p87x12p87 = 15.330\ncap_15p4x7p7 = 10.939\n"
CORE = [
    "X1 tankp x3p sky130_fd_pr__cap_mim_m3_1 l=12.87 w=12.87",
    "X2 x3n tankn sky130_fd_pr__cap_mim_m3_1 l=12.87 w=12.87",
    "X3 tankn tankp sky130_fd_pr__cap_mim_m3_1 l=7.7 w=15.4",
    "X4 tankp tankn sky130_fd_pr__cap_mim_m3_1 l=7.7 w=15.4",
    "Cw1 tankp x3p 1.59767e-14",
    "Cw2 tankn x3n 1.59767e-14",
    "Cw3 tankn tankp 2.74838e-14",
    "Cw4 tankp vss 2.9e-14",
    "Cw5 x3p vss 3e-15",
]


def netlist(*lines):
    return "\n".join([HEAD, *lines, TAIL])


def capacitance(text):
    return {frozenset(pair): value for pair, value in mim_overlap.coupling.couplings(text).items()}


def test_excess_leaves_the_known_remainder_and_keeps_the_rest():
    text = mim_overlap.remove(netlist(*CORE), mim_overlap.read_excess(EXCESS))
    values = capacitance(text)
    assert values[frozenset(("tankp", "x3p"))] == pytest.approx(0.6467, abs=1e-4)
    assert values[frozenset(("tankn", "x3n"))] == pytest.approx(0.6467, abs=1e-4)
    assert values[frozenset(("tankn", "tankp"))] == pytest.approx(27.4838 - 2 * 10.939, abs=1e-4)
    assert values[frozenset(("tankp", "vss"))] == pytest.approx(29.0)
    assert values[frozenset(("x3p", "vss"))] == pytest.approx(3.0)
    assert all(line in text for line in CORE[:4])
    assert text.startswith("* core, extracted by Magic\n")
    assert text.rstrip().endswith(".ends core")


def test_excess_is_taken_from_several_lines_and_an_emptied_line_is_dropped():
    text = mim_overlap.remove(netlist(CORE[0], "Cw1 tankp x3p 10e-15", "Cw6 x3p tankp 6e-15"),
                              mim_overlap.read_excess(EXCESS))
    assert "Cw1" not in text
    assert capacitance(text)[frozenset(("tankp", "x3p"))] == pytest.approx(0.67, abs=1e-4)


def test_each_capacitor_takes_its_own_size():
    # the sizes swapped would take 10.939 from the bit and 15.33 from the fixed pair
    text = mim_overlap.remove(netlist(*CORE), mim_overlap.read_excess(EXCESS))
    values = capacitance(text)
    assert values[frozenset(("tankp", "x3p"))] < 1.0
    assert 5.0 < values[frozenset(("tankn", "tankp"))] < 6.0


@pytest.mark.parametrize("lines, excess, words", [
    (["X1 tankp x3p sky130_fd_pr__cap_mim_m3_1 l=12.87 w=12.87", "Cw1 tankp x3p 7e-15"], EXCESS, "less than"),
    (["X1 tankp x3p sky130_fd_pr__cap_mim_m3_1 l=9.05 w=9.05", "Cw1 tankp x3p 9e-15"], EXCESS, "no excess figure"),
    (["X1 tankp x3p sky130_fd_pr__cap_mim_m3_1 l=12.87", "Cw1 tankp x3p 16e-15"], EXCESS, "without w and l"),
    (["X1 tankp x3p sky130_fd_pr__cap_mim_m3_1 l=12.87u w=12.87"], EXCESS, "unreadable parameter"),
    (["X1 tankp tankp sky130_fd_pr__cap_mim_m3_1 l=12.87 w=12.87"], EXCESS, "one net"),
    (["Cw1 tankp x3p 16e-15"], EXCESS, "no sky130_fd_pr__cap_mim_m3_1"),
    (CORE + ["Cw9 tankp x3p sixteen"], EXCESS, "unreadable capacitance"),
])
def test_garbled_netlist_fails(lines, excess, words):
    with pytest.raises(mim_overlap.NetlistError, match=words):
        mim_overlap.remove(netlist(*lines), mim_overlap.read_excess(excess))


@pytest.mark.parametrize("text, words", [
    ("cap_12p87x12p87 15.33\n", "not 'name = number'"),
    ("cap_12p87x12p87 = fifteen\n", "no number"),
    ("cap_12p87x12p87 = -1\n", "negative"),
    ("\n", "no excess"),
])
def test_garbled_excess_fails(text, words):
    with pytest.raises(mim_overlap.NetlistError, match=words):
        mim_overlap.read_excess(text)


def test_plate_coupling_of_an_isolated_capacitor():
    text = "\n".join(["* mim_cap, extracted by Magic", ".subckt mim_cap top bottom",
                      "X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=4.45 w=4.45",
                      "Cw0 bottom top 2.1147e-15", "Cw1 bottom untied_substrate 1.51403e-15",
                      "Cw2 top untied_substrate 4.2787e-16", ".ends mim_cap"])
    assert mim_overlap.plate_coupling(text) == pytest.approx(2.1147)
    with pytest.raises(mim_overlap.NetlistError, match="no capacitance between"):
        mim_overlap.plate_coupling(text.replace("Cw0 bottom top 2.1147e-15", ""))


def test_command_fails_on_missing_or_garbled_input(tmp_path, capsys):
    excess = tmp_path / "excess.txt"
    excess.write_text(EXCESS)
    output = tmp_path / "out.spice"
    assert mim_overlap.main(["remove", str(tmp_path / "absent.spice"), str(excess), str(output)]) == 2
    assert "error:" in capsys.readouterr().err
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("\n".join([HEAD, *CORE]))
    assert mim_overlap.main(["remove", str(garbled), str(excess), str(output)]) == 2
    assert "no .ends" in capsys.readouterr().err
    assert not output.exists()
    good = tmp_path / "core.spice"
    good.write_text(netlist(*CORE))
    assert mim_overlap.main(["remove", str(good), str(excess), str(output)]) == 0
    assert "Cw1 tankp x3p 6.467e-16" in output.read_text()
