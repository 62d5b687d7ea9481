# ----------------------------------------------------------------------------
# test_counter_bench.py    Parser and runs of the counter testbenches
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from epilot import counter_bench
from epilot.counter_bench import CounterBenchError, parse

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# parse
# ----------------------------------------------------------------------------

def test_all_passed():
    tally = parse(read("counter_pass.txt"))
    assert (tally.planned, tally.passed, tally.failed, tally.missing) == (3, 3, 0, 0)
    assert tally.failures == 0


def test_failed_and_unreported_checks_both_count():
    tally = parse(read("counter_fail.txt"))
    assert (tally.planned, tally.passed, tally.failed, tally.missing) == (5, 2, 1, 2)
    assert tally.failures == 3
    assert tally.failing == ["FAIL released_dead: 36 edges wrong, first count 000000, done 1 at 1247.2 ns"]


@pytest.mark.parametrize("name, words", [
    ("counter_no_total.txt", "no failures line"),
    ("counter_no_plan.txt", "before the plan"),
    ("counter_garbled.txt", ":3: cannot read"),
    ("counter_total_garbled.txt", ":3: cannot read"),
    ("counter_total_wrong.txt", "failures = 0 but 1 checks failed"),
    ("counter_over_plan.txt", "2 checks reported, 1 planned"),
    ("counter_twice.txt", "saturation reported twice"),
    ("counter_after_total.txt", "after the failures line"),
    ("counter_zero_plan.txt", "no checks planned"),
])
def test_bad_output_fails(name, words):
    with pytest.raises(CounterBenchError, match=words):
        parse(read(name), name)


def test_empty_output_fails():
    with pytest.raises(CounterBenchError, match="no plan line"):
        parse("\n\n")


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def test_both_testbenches_report_every_check(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    tallies = counter_bench.run(tmp_path)
    assert sorted(tallies) == ["epilot_counter_reset_tb", "epilot_counter_tb"]
    assert tallies["epilot_counter_tb"].planned == 19
    assert tallies["epilot_counter_reset_tb"].planned == 6
    for tally in tallies.values():
        assert tally.missing == 0


def test_testbench_without_failures_line_fails(tmp_path):
    text = counter_bench.simulate("counter_silent_tb", [CASES / "counter_silent_tb.sv"], tmp_path)
    with pytest.raises(CounterBenchError, match="no failures line"):
        parse(text)


def test_fatal_stop_fails(tmp_path):
    with pytest.raises(CounterBenchError, match="vvp of counter_fatal_tb exited with"):
        counter_bench.simulate("counter_fatal_tb", [CASES / "counter_fatal_tb.sv"], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(CounterBenchError, match="no source"):
        counter_bench.run(tmp_path / "sim", root=tmp_path)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CounterBenchError, match="iverilog is not on PATH"):
        counter_bench.simulate("counter_silent_tb", [CASES / "counter_silent_tb.sv"], tmp_path)


def test_bench_exits_non_zero_without_icarus(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert counter_bench.main() != 0
    assert "failures =" not in capsys.readouterr().out
