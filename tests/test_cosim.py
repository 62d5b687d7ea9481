# ----------------------------------------------------------------------------
# test_cosim.py    Counter co-simulation: plan, deck lines, read-back, runs
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from epilot import cosim, measure, ngspice
from epilot.cosim import CosimError, Plan

CASES = Path(__file__).resolve().parent / "cases"
KNOWN_COUNT = 0xA5C369
F_DIVOUT = 152.6e6
TCLK_HZ = 50e6
WINDOW = 12


def valid_record():
    return measure.load_wrdata(CASES / "cosim_valid.txt")


# ----------------------------------------------------------------------------
# Read-back
# ----------------------------------------------------------------------------

def test_read_known_count_and_rise():
    reading = cosim.read(valid_record(), 1.8)
    assert reading.count == KNOWN_COUNT
    assert reading.done == 1
    assert reading.rose == pytest.approx(3e-9)


@pytest.mark.parametrize("name, error, words", [
    ("cosim_missing_bit.txt", CosimError, r"lacks v\(count13\)"),
    ("cosim_done_low.txt", CosimError, "never rose"),
    ("cosim_garbled.txt", measure.MeasureError, "not a number"),
])
def test_read_bad_files_fail(name, error, words):
    with pytest.raises(error, match=words):
        cosim.read(measure.load_wrdata(CASES / name), 1.8)


def edited(name, index, value):
    data = valid_record()
    data[name] = data[name].copy()
    data[name][index] = value
    return data


@pytest.mark.parametrize("data, words", [
    (edited("v(count5)", -1, 0.9), "bit 5 is undefined"),
    (edited("v(count0)", -1, 5.0), "off the 0 to 1.8 V rails"),
    (edited("v(count7)", 2, math.nan), "not a finite series"),
    (edited("v(done)", -1, 0.0), "not high at the end"),
    ({**valid_record(), "v(done)": np.full(5, 1.8)}, "never rose"),
    ({**valid_record(), "v(count3)": np.zeros(4)}, "4 samples for 5 times"),
])
def test_read_bad_values_fail(data, words):
    with pytest.raises(CosimError, match=words):
        cosim.read(data, 1.8)


def test_read_follows_vdd():
    # 1.8 V is a clean high at 1.98 V, so the count reads alike
    assert cosim.read(valid_record(), 1.98).count == KNOWN_COUNT
    with pytest.raises(CosimError, match="off the"):
        cosim.read(valid_record(), 1.2)


def test_read_holds_done_to_the_plan():
    # done planned at 2.5 periods: 2.9 ns here, and the record's rise is at 3 ns
    on_time = Plan(1 / 1.16e-9, 1, 0, start_edge=0)
    assert on_time.done == pytest.approx(2.9e-9)
    assert cosim.read(valid_record(), 1.8, on_time).count == KNOWN_COUNT
    for schedule in (Plan(1 / 1.25e-9, 1, 0, start_edge=0), Plan(1e9, 1, 0, start_edge=0)):
        with pytest.raises(CosimError, match="done rose at 3.000 ns, planned at"):
            cosim.read(valid_record(), 1.8, schedule)


# ----------------------------------------------------------------------------
# Time plan
# ----------------------------------------------------------------------------

def test_plan_times_at_50_mhz():
    schedule = cosim.plan(TCLK_HZ, WINDOW)
    assert schedule.settle == 4
    assert schedule.start == pytest.approx(20e-9)
    assert schedule.opened == pytest.approx(50e-9)
    assert schedule.closed == pytest.approx(290e-9)
    assert schedule.done == pytest.approx(370e-9)
    assert schedule.stop == pytest.approx(375e-9)


def test_plan_opens_the_gate_no_earlier_than_asked():
    schedule = cosim.plan(25e6, 6, opens=100e-9)
    assert schedule.opened == pytest.approx(100e-9)
    assert schedule.done == pytest.approx(500e-9)
    later = cosim.plan(25e6, 6, opens=101e-9)
    assert later.opened == pytest.approx(140e-9)


@pytest.mark.parametrize("tclk_hz, window", [(TCLK_HZ, 0), (TCLK_HZ, 1 << 16), (TCLK_HZ, 12.0), (0.0, WINDOW)])
def test_plan_refuses_bad_settings(tclk_hz, window):
    with pytest.raises(CosimError):
        cosim.plan(tclk_hz, window)


def test_settle_read_from_source():
    assert cosim.settle_cycles() == 4
    with pytest.raises(CosimError, match="sets no SETTLE"):
        cosim.settle_cycles(CASES / "cosim_no_settle.sv")
    with pytest.raises(CosimError, match="cannot read"):
        cosim.settle_cycles(CASES / "cosim_missing.sv")


# ----------------------------------------------------------------------------
# Compilation and deck lines
# ----------------------------------------------------------------------------

@pytest.fixture
def compiled(tmp_path):
    cosim.compile_counter(tmp_path)
    return tmp_path


def test_compile_fails_without_iverilog(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CosimError, match="iverilog is not on PATH"):
        cosim.compile_counter(tmp_path / "out")


def test_compile_fails_on_bad_source(tmp_path):
    with pytest.raises(CosimError, match="iverilog failed"):
        cosim.compile_counter(tmp_path, CASES / "cosim_broken.sv")
    assert not (tmp_path / cosim.PROGRAM).exists()


def test_lines_need_the_compiled_counter(tmp_path):
    with pytest.raises(CosimError, match="no compiled counter"):
        cosim.lines(1.8, "divout", cosim.plan(TCLK_HZ, WINDOW), tmp_path)


def test_lines_thresholds_and_bit_order(compiled):
    text = "\n".join(cosim.lines(1.62, "divout", cosim.plan(TCLK_HZ, WINDOW), compiled))
    assert "in_low=0.81 in_high=0.81" in text
    assert "out_high=1.62 out_undef=0.81" in text
    assert " counter_1 counter_1 counter_0 counter_0]\n" in text
    assert "[rst_n tclk divout start]" in text
    assert "count0 count1 count2" in text and "count23 done]" in text


def test_check_log():
    cosim.check_log("Initial Transient Solution\nNo. of Data Rows : 5115\n")
    with pytest.raises(CosimError, match="failed to load"):
        cosim.check_log("Instance: acounter   Message: d_cosim failed to load simulation binary ivlng.\n")
    with pytest.raises(CosimError, match="mismatched"):
        cosim.check_log("Warning: mismatched XSPICE/co-simulator input counts: 20/19.\n")


# ----------------------------------------------------------------------------
# Runs in ngspice
# ----------------------------------------------------------------------------

def run(folder, vdd, divout_source):
    schedule = cosim.plan(TCLK_HZ, WINDOW)
    deck = "\n".join([
        "Epilot counter co-simulation test",
        divout_source,
        *cosim.lines(vdd, "divout", schedule, folder),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {schedule.stop:.6g} 0 100p",
        "wrdata wave.txt " + " ".join(cosim.SAVES),
        ".endc",
    ])
    log = ngspice.run(deck, folder, "run", minutes=2)
    cosim.check_log(log)
    return schedule, cosim.read(measure.load_wrdata(folder / "wave.txt"), vdd, schedule)


def square(high, frequency=F_DIVOUT, edge=30e-12):
    return f"vdivout divout 0 pulse(0 {high} 1n {edge} {edge} {0.5 / frequency - edge:.6g} {1 / frequency:.6g})"


def test_dead_divout_counts_zero_and_ends(compiled):
    schedule, reading = run(compiled, 1.62, "vdivout divout 0 0")
    assert reading.count == 0
    assert reading.done == 1
    assert schedule.done <= reading.rose <= schedule.done + 1e-9


def test_live_divout_counts_within_one(compiled):
    schedule, reading = run(compiled, 1.98, square(1.98))
    assert abs(reading.count - F_DIVOUT * WINDOW / TCLK_HZ) <= 1
    assert schedule.done <= reading.rose <= schedule.done + 1e-9


def test_divout_below_half_vdd_is_not_counted(compiled):
    schedule, reading = run(compiled, 1.98, square(0.95))
    assert reading.count == 0


def test_folder_with_capitals_under_hspice_mode(tmp_path):
    folder = tmp_path / "WholeRun"
    cosim.compile_counter(folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    schedule, reading = run(folder, 1.8, square(1.8))
    assert abs(reading.count - F_DIVOUT * WINDOW / TCLK_HZ) <= 1
