# ----------------------------------------------------------------------------
# test_coupling.py    Extracted coupling of the tank and gate nodes
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "coupling", Path(__file__).resolve().parent.parent / "layout" / "coupling.py")
coupling = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(coupling)

HEAD = "* extracted\n.subckt core tankp tankn gp gn cs vss"
TAIL = ".ends core\n"

# Each node with its own gate, the other gate, cs and vss, all balanced
BALANCED = [
    "C0 tankp gp 10e-15", "C1 tankn gn 10e-15",
    "C2 tankp gn 1.5e-15", "C3 gp tankn 1.5e-15",
    "C4 tankp cs 18e-15", "C5 cs tankn 18e-15",
    "C6 tankp vss 29e-15", "C7 tankn vss 29e-15",
    "C8 gp cs 12e-15", "C9 gn cs 12e-15",
    "C10 gp vss 22e-15", "C11 gn vss 22e-15",
    "C12 tankp tankn 27e-15", "C13 gp gn 7e-15",
]


def netlist(*lines):
    return "\n".join([HEAD, *lines, TAIL])


def figures(text):
    lines, worst = coupling.report(coupling.couplings(text))
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values[name] = float(value)
    assert values["worst_mismatch_pct"] == pytest.approx(worst, abs=0.05)
    return values


def test_known_coupling_in_ff_summed_over_lines():
    values = figures(netlist(*BALANCED, "C14 tankp cs 0.5f", "C15 cs tankn 5e-16",
                             "+ ", "Cx tankp x3p", "+ 16e-15", "Cy x3n tankn 16e-15"))
    assert values["tankp.cs"] == pytest.approx(18.5, abs=1e-3)
    assert values["tankn.cs"] == pytest.approx(18.5, abs=1e-3)
    assert values["tankp.x3p"] == pytest.approx(16.0, abs=1e-3)
    assert values["tankp.total"] == pytest.approx(10 + 1.5 + 18.5 + 29 + 27 + 16, abs=1e-3)
    assert values["gp.total"] == pytest.approx(10 + 1.5 + 12 + 22 + 7, abs=1e-3)
    assert values["worst_mismatch_pct"] == 0.0


def test_each_side_is_compared_with_its_own_mirror():
    # tankp's own gate is gp and tankn's is gn; a swapped pairing would read 0 %
    lines = [line for line in BALANCED if line.split()[0] not in ("C0", "C1", "C2", "C3")]
    values = figures(netlist(*lines, "C0 tankp gp 10e-15", "C1 tankn gn 6e-15",
                             "C2 tankp gn 6e-15", "C3 gp tankn 10e-15"))
    assert values["mismatch.tankp.gp"] == pytest.approx(40.0, abs=0.05)
    assert values["mismatch.tankp.gn"] == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("p_cs, n_cs, p_vss, n_vss, worst", [
    (15.32e-15, 17.90e-15, 22.49e-15, 21.28e-15, 14.4),
    (17.90e-15, 15.32e-15, 21.28e-15, 22.49e-15, 14.4),
    (18e-15, 18e-15, 20e-15, 25e-15, 20.0),
    (18e-15, 18e-15, 25e-15, 20e-15, 20.0),
])
def test_worst_mismatch_in_either_order(p_cs, n_cs, p_vss, n_vss, worst):
    lines = [line for line in BALANCED if line.split()[0] not in ("C4", "C5", "C10", "C11")]
    values = figures(netlist(*lines, f"C4 tankp cs {p_cs}", f"C5 tankn cs {n_cs}",
                             f"C10 gp vss {p_vss}", f"C11 gn vss {n_vss}"))
    assert values["worst_mismatch_pct"] == pytest.approx(worst, abs=0.05)


def test_couplings_under_the_floor_are_printed_not_judged():
    values = figures(netlist(*BALANCED, "C20 tankp nb_osc 0.43e-15", "C21 tankn nb_osc 0.38e-15"))
    assert values["tankp.nb_osc"] == pytest.approx(0.43)
    assert "mismatch.tankp.nb_osc" not in values
    values = figures(netlist(*BALANCED, "C20 tankp nb_osc 2e-15"))
    assert values["mismatch.tankp.nb_osc"] == 100.0


def test_nets_named_by_position_are_mirrored():
    assert coupling.mirror("net_n45_42_n12_73") == "net_45_42_n12_73"
    assert coupling.mirror("net_45_42_n12_73") == "net_n45_42_n12_73"
    assert [coupling.mirror(net) for net in ("tankp", "gn", "x3p", "cs", "vss", "gate2")] == \
        ["tankn", "gp", "x3n", "cs", "vss", "gate2"]


@pytest.mark.parametrize("text, words", [
    (netlist(*BALANCED, "C20 tankp cs"), "two nets and a value"),
    (netlist(*BALANCED, "C20 tankp cs 1e-15 m=2"), "two nets and a value"),
    (netlist(*BALANCED, "C20 tankp cs 1e-15x"), "unreadable capacitance"),
    (netlist(*BALANCED, "C20 tankp cs -1e-15"), "negative"),
    (netlist(*BALANCED, "C20 tankp tankp 1e-15"), "one net"),
    ("\n".join([HEAD, *BALANCED]), "no .ends"),
    ("\n".join([*BALANCED, TAIL]), "no .subckt"),
    ("+ 1e-15\n" + netlist(*BALANCED), "continuation"),
    (netlist(*[line for line in BALANCED if "gn" not in line]), "no capacitance on gn"),
    ("", "no .subckt"),
])
def test_garbled_netlist_fails(text, words):
    with pytest.raises(coupling.NetlistError, match=words):
        coupling.report(coupling.couplings(text))


def test_command_fails_on_a_missing_or_garbled_netlist(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "absent.spice")]) == 2
    assert "error:" in capsys.readouterr().err
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(netlist(*BALANCED, "C20 tankp cs one"))
    assert coupling.main([str(garbled)]) == 2
    assert "unreadable capacitance" in capsys.readouterr().err


def test_command_prints_and_applies_the_limit(tmp_path, capsys):
    path = tmp_path / "core.spice"
    lines = [line for line in BALANCED if line.split()[0] not in ("C4",)]
    path.write_text(netlist(*lines, "C4 tankp cs 17e-15"))
    assert coupling.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "tankp.cs = 17.000" in out and "worst_mismatch_pct = 5.6" in out
    assert coupling.main([str(path), "--limit", "10"]) == 0
    capsys.readouterr()
    assert coupling.main([str(path), "--limit", "5"]) == 1
    assert "exceeds 5 %" in capsys.readouterr().err
