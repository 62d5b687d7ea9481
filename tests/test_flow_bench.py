# ----------------------------------------------------------------------------
# test_flow_bench.py    Report parsers of the flow bench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from epilot import flow_bench
from epilot.flow_bench import (FlowError, antenna_violations, cell_count, make_variables, problems,
                               route_violations, unrouted_nets, worst, worst_slacks)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_worst_slacks_known_answer():
    assert worst_slacks(case("flow_sta.log")) == (0.9595, 0.4669)


def test_worst_slacks_keep_setup_and_hold_apart_in_either_order():
    assert worst_slacks(case("flow_sta_hold_first.log")) == (2.5, -0.0312)


@pytest.mark.parametrize("name, words", [
    ("flow_sta_unconstrained.log", "no constrained path"),
    ("flow_sta_garbled.log", "not a number"),
    ("flow_sta_extra_field.log", "unreadable line"),
    ("flow_sta_no_hold.log", "expected one max and one min"),
    ("flow_route_check.log", "expected one max and one min"),
])
def test_worst_slacks_bad_reports_fail(name, words):
    with pytest.raises(FlowError, match=words):
        worst_slacks(case(name))


def test_worst_slacks_repeated_line_fails():
    with pytest.raises(FlowError):
        worst_slacks(case("flow_sta.log") + "worst slack max 0.5\n")


@pytest.mark.parametrize("values, answer", [
    ({"slow": 0.96, "fast": 3.25}, (0.96, "slow")),
    ({"fast": 3.25, "slow": 0.96}, (0.96, "slow")),
    ({"slow": 0.47, "fast": -0.02}, (-0.02, "fast")),
    ({"fast": -0.02, "slow": 0.47}, (-0.02, "fast")),
])
def test_worst_picks_the_least_corner(values, answer):
    assert worst(values) == answer


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        worst({})


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def test_cell_count_leaves_out_fill_and_taps():
    assert cell_count(case("flow_sta.log")) == 306
    assert cell_count(case("flow_sta_hold_first.log")) == 50


@pytest.mark.parametrize("name, words", [
    ("flow_sta_bad_total.log", "add up to 646"),
    ("flow_sta_no_hold.log", "no cell type report"),
])
def test_cell_count_bad_reports_fail(name, words):
    with pytest.raises(FlowError, match=words):
        cell_count(case(name))


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_route_violations_take_the_last_pass():
    assert route_violations(case("flow_route.log")) == 3


@pytest.mark.parametrize("name", ["flow_route_garbled.log", "flow_route_check.log"])
def test_route_violations_bad_logs_fail(name):
    with pytest.raises(FlowError):
        route_violations(case(name))


def test_antennas_count_nets_and_open_nets_known_answer():
    text = case("flow_route_check.log")
    assert antenna_violations(text) == 2
    assert unrouted_nets(text) == 3


@pytest.mark.parametrize("parser", [antenna_violations, unrouted_nets])
@pytest.mark.parametrize("name", ["flow_route_check_twice.log", "flow_route.log"])
def test_route_check_needs_exactly_one_line(parser, name):
    with pytest.raises(FlowError):
        parser(case(name))


# ----------------------------------------------------------------------------
# Logs and settings
# ----------------------------------------------------------------------------

def test_problems_flag_errors_and_warnings_only():
    text = ("[INFO ANT-0002] Found 0 net violations.\n"
            "[WARNING STA-0366] port 'strat' not found.\n"
            "Error: final_sta.tcl, 9 STA-0366\n"
            "worst slack max 0.9595\n")
    assert problems(text) == ["[WARNING STA-0366] port 'strat' not found.", "Error: final_sta.tcl, 9 STA-0366"]
    assert problems(case("flow_sta.log")) == []


def test_make_variables_known_answer():
    values = make_variables(case("flow_make_print.txt"), ["SDC_FILE", "SLOW_LIB_FILES"])
    assert values == {"SDC_FILE": "/tmp/project/flow/constraint.sdc",
                      "SLOW_LIB_FILES": "/tmp/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"}


@pytest.mark.parametrize("names", [["FAST_LIB_FILES"], ["CORNERS"]])
def test_make_variables_empty_or_missing_fail(names):
    with pytest.raises(FlowError, match=names[0]):
        make_variables(case("flow_make_print.txt"), names)


def test_bench_fails_without_the_flow(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow_bench.main() == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().err
