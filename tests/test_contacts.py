# ----------------------------------------------------------------------------
# test_contacts.py    Licon resistance of generic poly resistors
# ----------------------------------------------------------------------------

import pytest

from epilot import contacts

CORE = """* core
.subckt core tankp cs vss
xm1 tankp gp cs vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5
xr1   cs     vss   sky130_fd_pr__res_generic_po w=10 l=2.9     $ 48 ohm/sq
xr2 vss cs sky130_fd_pr__res_generic_po w=10 l=2.9
.ends core
.subckt bias target cs vss
xr_target target vss sky130_fd_pr__res_generic_po w=1 l=43.3
xr_sense cs target sky130_fd_pr__res_generic_po w=2 l=4
.ends bias
"""


def instance(text, name):
    return next(line for line in text.splitlines() if line.split() and line.split()[0] == name)


# ----------------------------------------------------------------------------
# Licon rule
# ----------------------------------------------------------------------------

def test_known_answer_at_typical_and_high_resistors():
    assert contacts.licons(10) == 29
    assert contacts.licons(2) == 5
    assert contacts.contact_ohm(10, 145.28) == pytest.approx(10.02, abs=0.01)
    assert contacts.contact_ohm(10, 213.88) == pytest.approx(14.75, abs=0.01)


# Counts read from Magic's GDS on either side of each step
@pytest.mark.parametrize("width, count", [
    (0.33, 1), (0.66, 1), (0.67, 2), (1, 2), (1.005, 3), (1.34, 3), (1.35, 4),
    (3.04, 8), (3.05, 9), (10.18, 29), (10.19, 30), (20, 58),
])
def test_licons_follow_the_generator(width, count):
    assert contacts.licons(width) == count


def test_multiplier_divides_the_figure_once():
    assert contacts.contact_ohm(10, 145.28, mult=4) == pytest.approx(10.02 / 4, abs=0.01)
    _, found = contacts.add_contacts(
        ".subckt a x y\nxr1 x y sky130_fd_pr__res_generic_po w=10 l=2.9 mult=4 m=4\n"
        "xr2 x y sky130_fd_pr__res_generic_po w=10 l=2.9 m=4\n.ends a\n")
    assert [entry[4] for entry in found] == [4, 4]
    assert contacts.contact_ohm(10, 145.28, found[0][4]) == pytest.approx(2.505, abs=0.01)


# ----------------------------------------------------------------------------
# Netlist rewriting
# ----------------------------------------------------------------------------

def test_every_strip_gets_its_contacts_and_the_rest_passes():
    text, found = contacts.add_contacts(CORE)
    assert instance(text, "xr1") == "xr1 cs vss sky130_fd_pr__res_generic_po w=10 l=2.9 r={2*rcp1/29}  $ 48 ohm/sq"
    assert instance(text, "xr_target").endswith("r={2*rcp1/2}")
    assert instance(text, "xr_sense").endswith("r={2*rcp1/5}")
    assert [(scope, name, count) for scope, name, _, count, _ in found] == [
        ("core", "xr1", 29), ("core", "xr2", 29), ("bias", "xr_target", 2), ("bias", "xr_sense", 5)]
    untouched = [line for line in CORE.splitlines() if "res_generic_po" not in line]
    assert [line for line in text.splitlines() if "res_generic_po" not in line] == untouched


def test_continuation_lines_and_upper_case():
    text, _ = contacts.add_contacts(
        "X0 A B\n* between\n+ SKY130_FD_PR__RES_GENERIC_PO\n+ W = 2 L=4  $ strip\nC0 A B 1f\n")
    assert text.splitlines() == [
        "X0 A B SKY130_FD_PR__RES_GENERIC_PO W=2 L=4 r={2*rcp1/5}  $ strip", "* between", "C0 A B 1f"]


def test_series_moves_the_net_onto_one_bus_per_subcircuit():
    text, _ = contacts.add_contacts(CORE, {"cs": 2.5})
    lines = text.splitlines()
    assert instance(text, "xr1").startswith("xr1 cs_bus vss ")
    assert instance(text, "xr2").startswith("xr2 vss cs_bus ")
    assert instance(text, "xr_sense").startswith("xr_sense cs_bus target ")
    assert instance(text, "xr_target").startswith("xr_target target vss ")
    assert instance(text, "xm1").split()[3] == "cs"
    assert lines.count("rbus_cs cs cs_bus 2.5") == 2
    assert lines.index("rbus_cs cs cs_bus 2.5") < lines.index(".ends core")


@pytest.mark.parametrize("series, words", [
    ({"tankp": 1.0}, "touches tankp"),
    ({"gp": 1.0}, "touches gp"),
])
def test_series_on_a_net_without_strips_fails(series, words):
    with pytest.raises(contacts.ContactError, match=words):
        contacts.add_contacts(CORE, series)


def test_series_onto_a_node_already_in_use_fails():
    with pytest.raises(contacts.ContactError, match="cs_bus is already"):
        contacts.add_contacts(CORE.replace("tankp gp", "tankp cs_bus"), {"cs": 2.5})


@pytest.mark.parametrize("pair", ["cs", "cs=", "cs=two", "cs=-1", "=2"])
def test_garbled_series_fails(pair):
    with pytest.raises(contacts.ContactError):
        contacts.read_series([pair])


@pytest.mark.parametrize("line, words", [
    ("xr1 cs sky130_fd_pr__res_generic_po w=10 l=2.9", "1 nodes"),
    ("xr1 cs vss sky130_fd_pr__res_generic_po w=10 l2.9", "unreadable parameter"),
    ("xr1 cs vss sky130_fd_pr__res_generic_po w=10 l=2.9 r=5", "already has r"),
    ("xr1 cs vss sky130_fd_pr__res_generic_po w=10 l=2.9 R={rcp1}", "already has r"),
    ("xr1 cs vss sky130_fd_pr__res_generic_po l=2.9", "no width"),
    ("xr1 cs vss sky130_fd_pr__res_generic_po w=10u l=2.9", "not a number"),
    ("xr1 cs vss sky130_fd_pr__res_generic_po w=0.3 l=2.9", "under the kit"),
    ("xr1 cs vss sky130_fd_pr__res_generic_po w=10.002 l=2.9", "off the 0.005 um grid"),
    ("xr1 cs vss sky130_fd_pr__res_generic_po w=10 l=2.9 mult=2 m=4", "disagree"),
])
def test_garbled_resistor_fails_naming_its_line(line, words):
    with pytest.raises(contacts.ContactError, match=words) as error:
        contacts.add_contacts(f"* core\n.subckt core cs vss\n{line}\n.ends core\n")
    assert "line 3:" in str(error.value)


def test_netlist_without_generic_poly_fails():
    with pytest.raises(contacts.ContactError, match="no sky130_fd_pr__res_generic_po"):
        contacts.add_contacts(".subckt a x y\nxr1 x y sky130_fd_pr__res_high_po w=1 l=9\n.ends a\n")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_writes_its_origin_first(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(CORE)
    output = tmp_path / "out" / "core.spice"
    assert contacts.main([str(source), str(output), "--series", "cs=2.5"]) == 0
    lines = output.read_text().splitlines()
    assert lines[0] == f"* Written by epilot/contacts.py from {source}"
    assert lines[1:3] == CORE.splitlines()[:2]


def test_missing_or_garbled_input_fails_without_output(tmp_path):
    output = tmp_path / "out.spice"
    assert contacts.main([str(tmp_path / "absent.spice"), str(output)]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("xr1 cs sky130_fd_pr__res_generic_po w=10\n")
    assert contacts.main([str(garbled), str(output)]) == 1
    assert contacts.main([str(garbled), str(output), "--series", "cs"]) == 1
    assert not output.exists()
