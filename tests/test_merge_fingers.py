# ----------------------------------------------------------------------------
# test_merge_fingers.py    Merging of extracted MOS fingers
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "merge_fingers", Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

HEAD = "* extracted\n.subckt core d g s vss"
TAIL = ".ends core\n"


def netlist(*lines):
    return "\n".join([HEAD, *lines, TAIL])


def devices(text):
    found = {}
    for line in text.splitlines():
        device = merge_fingers.parse_mos(line)
        if device:
            found[device[0]] = device
    return found


def test_fingers_merge_with_swapped_channel_ends():
    text = merge_fingers.merge(netlist(
        "X1 d g s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=3 l=0.15",
        "X2 s g d vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.5 ps=3 w=3 l=0.15",
        "X3 d g s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=3 l=0.15",
        "Cw0 d s 1.5e-15"))
    found = devices(text)
    assert list(found) == ["X1"]
    _, drain, gate, source, bulk, _, values = found["X1"]
    assert (drain, gate, source, bulk) == ("d", "g", "s", "vss")
    assert values["w"] == pytest.approx(9.0)
    assert values["nf"] == 3
    assert values["ad"] == pytest.approx(1.5) and values["as"] == pytest.approx(0.75)
    assert values["pd"] == pytest.approx(9.0) and values["ps"] == pytest.approx(6.0)
    assert "Cw0 d s 1.5e-15" in text
    assert text.index("X1") < text.index(".ends")


def test_drain_and_source_areas_follow_their_nets_in_either_order():
    forward = devices(merge_fingers.merge(netlist(
        "X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.9 as=0.1 pd=4 ps=1 w=2 l=0.5")))["X1"]
    assert forward[1] == "d" and forward[6]["ad"] == pytest.approx(0.1) and forward[6]["as"] == pytest.approx(0.9)


def test_different_gates_lengths_or_models_stay_apart():
    found = devices(merge_fingers.merge(netlist(
        "X1 d g s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15",
        "X2 d s g vss sky130_fd_pr__nfet_01v8 w=3 l=0.15",
        "X3 d g s vss sky130_fd_pr__nfet_01v8 w=3 l=0.5",
        "X4 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.15",
        "X5 d g s vss sky130_fd_pr__res_high_po_0p35 l=25")))
    assert sorted(found) == ["X1", "X2", "X3", "X4"]
    assert all(device[6]["nf"] == 1 for device in found.values())


@pytest.mark.parametrize("line, words", [
    ("X1 d g s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2", "can't be merged"),
    ("X1 d g s vss sky130_fd_pr__nfet_01v8 w=3u l=0.15", "unreadable"),
    ("X1 d g s vss sky130_fd_pr__nfet_01v8 l=0.15", "without w"),
])
def test_garbled_device_fails(line, words):
    with pytest.raises(merge_fingers.MergeError, match=words):
        merge_fingers.merge(netlist(line))


def test_missing_subcircuit_or_end_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError, match="no .ends"):
        merge_fingers.merge(HEAD + "\nX1 d g s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15\n")
    with pytest.raises(merge_fingers.MergeError, match="no .subckt"):
        merge_fingers.merge("X1 d g s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15\n.ends\n")
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
