# ----------------------------------------------------------------------------
# test_pd_test_bench.py    Known answers and failures of the power-down bench
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from epilot import benches, cosim, netlist, pd_test_bench
from epilot.measure import MeasureError
from epilot.pd_test_bench import edges, phase_times

import waveforms

VDD = 1.8
F_REF = pd_test_bench.F_REF
F_LO = pd_test_bench.F_LO
RISE = 63.0e-9
FALL = RISE + pd_test_bench.PD_HOLD
SCHEDULE = pd_test_bench.counter_plan(FALL)
SPAN = SCHEDULE.closed - SCHEDULE.opened
EXPECTED = F_LO / 16 * SPAN
END = 8 / F_REF                             # 9.83 ns


def grid(stop, step=5e-12, seed=1):
    return waveforms.grid(stop, step, seed)


def pulses(t, first_rise, high, low, edge=40e-12, swing=VDD):
    """A pulse train rising at first_rise, high for high and low for low, with linear edges of edge,
    each edge's middle at the nominal time."""
    period = high + low
    phase = np.mod(t - first_rise + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return swing * (rising - falling) * (t >= first_rise - edge / 2)


# ----------------------------------------------------------------------------
# edges
# ----------------------------------------------------------------------------

def test_edges_of_a_pulse_train_at_their_middles():
    t = grid(40e-9)
    rising, falling = edges(t, pulses(t, 5e-9, 2e-9, 4.5e-9), VDD / 2, 0.0, 40e-9)
    assert rising == pytest.approx(5e-9 + 6.5e-9 * np.arange(6), abs=1e-13)
    assert falling == pytest.approx(7e-9 + 6.5e-9 * np.arange(6), abs=1e-13)


def test_edges_ignore_a_glitch_inside_the_band():
    t = grid(21e-9)
    glitches = 0.52 * VDD * np.exp(-((t - 9e-9) / 0.1e-9) ** 2) - 0.52 * VDD * np.exp(-((t - 12.5e-9) / 0.1e-9) ** 2)
    rising, falling = edges(t, pulses(t, 5e-9, 2e-9, 4.5e-9) + glitches, VDD / 2, 0.0, 21e-9)
    assert rising == pytest.approx([5e-9, 11.5e-9, 18e-9], abs=1e-13)
    assert falling == pytest.approx([7e-9, 13.5e-9, 20e-9], abs=1e-13)


# ----------------------------------------------------------------------------
# phase_times
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first_rise, high_middle, low_middle", [
    (61e-9, 62e-9, 65.25e-9),              # a high pulse first in the window
    (58.5e-9, 66e-9, 62.75e-9),            # a low pulse first: the rise at 58.5 ns lies before it
])
def test_phase_times_take_the_first_whole_pulse_of_each_level(first_rise, high_middle, low_middle):
    t = grid(80e-9)
    high, low = phase_times(t, pulses(t, first_rise, 2e-9, 4.5e-9), VDD, 60e-9, 75e-9)
    assert high == pytest.approx(high_middle, abs=2e-12)
    assert low == pytest.approx(low_middle, abs=2e-12)


def test_phase_times_of_a_long_high_pulse():
    t = grid(80e-9)
    high, low = phase_times(t, pulses(t, 61e-9, 4.5e-9, 2e-9), VDD, 60e-9, 75e-9)
    assert high == pytest.approx(63.25e-9, abs=2e-12)
    assert low == pytest.approx(66.5e-9, abs=2e-12)


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_phase_times_read_at_half_of_vdd(vdd):
    t = grid(80e-9)
    y = pulses(t, 61e-9, 2e-9, 4.5e-9, edge=1e-9, swing=vdd)
    high, low = phase_times(t, y, vdd, 60e-9, 75e-9)
    assert high == pytest.approx(62e-9, abs=2e-12)
    assert low == pytest.approx(65.25e-9, abs=2e-12)


def test_phase_times_bad_input_fails():
    t = grid(80e-9)
    y = pulses(t, 61e-9, 2e-9, 4.5e-9)
    bad = y.copy()
    bad[13000] = np.nan
    for args in [(t, bad), (t[::-1], y), (t, y[:-1]), ([], [])]:
        with pytest.raises(MeasureError):
            phase_times(*args, VDD, 60e-9, 75e-9)
    with pytest.raises(MeasureError, match="swings"):
        phase_times(t, np.zeros(len(t)), VDD, 60e-9, 75e-9)
    with pytest.raises(MeasureError, match="swings"):
        phase_times(t, 0.4 * y, VDD, 60e-9, 75e-9)
    with pytest.raises(MeasureError, match="no whole low pulse"):
        phase_times(t, y, VDD, 60e-9, 65e-9)
    with pytest.raises(MeasureError):
        phase_times(t, y, VDD, 60e-9, 90e-9)                      # past the record
    for vdd in (0.0, -1.8, float("nan")):
        with pytest.raises(MeasureError):
            phase_times(t, y, vdd, 60e-9, 75e-9)


# ----------------------------------------------------------------------------
# Stimulus and plan
# ----------------------------------------------------------------------------

def test_pd_source_rises_and_falls_at_the_given_times():
    assert (pd_test_bench.pd_source(1.8, 63.25e-9, 123.25e-9)
            == "pwl(0 0 6.325e-08 0 6.335e-08 1.8 1.2325e-07 1.8 1.2335e-07 0)")
    for rise, fall in [(0.0, 60e-9), (63e-9, 63e-9), (90e-9, 30e-9)]:
        with pytest.raises(benches.BenchError):
            pd_test_bench.pd_source(1.8, rise, fall)


def test_counter_opens_after_the_wake_up_within_the_budget():
    assert FALL + pd_test_bench.WAKE <= SCHEDULE.opened < FALL + pd_test_bench.WAKE + 1 / benches.TCLK_HZ
    assert SPAN == pytest.approx(240e-9)
    assert EXPECTED == pytest.approx(36.63, abs=0.01)
    assert SCHEDULE.stop < 700e-9


def test_at_rail_either_rail():
    assert pd_test_bench.at_rail(0.17, 1.8) and pd_test_bench.at_rail(1.63, 1.8)
    assert not pd_test_bench.at_rail(0.19, 1.8) and not pd_test_bench.at_rail(1.61, 1.8)
    assert pd_test_bench.at_rail(-0.01, 1.8) and pd_test_bench.at_rail(1.83, 1.8)


# ----------------------------------------------------------------------------
# The bench's verdict
# ----------------------------------------------------------------------------

LEVELS = {"tspc4_first": 0.0, "tspc4_second": 1.8, "tspc4_state": 1.8, "tspc8_first": 0.001,
          "tspc8_second": 1.799, "tspc8_state": 1.8, "tspc16_first": 0.002, "tspc16_second": 1.798,
          "tspc16_state": 1.8, "tspc4_out": 0.0, "tspc8_out": 0.0, "div2": 0.0, "convert_out": 1.8,
          "divout": 0.0}


def record(high=True, count=round(EXPECTED), lo_offset=0.0, wake=30e-9, levels=None):
    """divout running until pd, every node settling to its level in power-down, the LO back from
    wake after pd falls, and the counter holding count from its done on."""
    levels = LEVELS if levels is None else levels
    t = np.union1d(grid(SCHEDULE.stop), [RISE, FALL])
    down = (t > RISE) & (t <= FALL)
    first_rise = RISE - (1e-9 if high else 4.28e-9)
    running = pulses(t, first_rise, 3.28e-9, 3.28e-9)
    data = {"time": t}
    for name, vector in pd_test_bench.NODES.items():
        settle = levels[name] + (0.9 - levels[name]) * np.exp(-np.clip(t - RISE, 0, None) / 0.5e-9)
        data[vector] = np.where(down, settle, running)
    back = t >= FALL + wake
    lo = 0.8 * np.cos(2 * math.pi * (F_LO + lo_offset) * t + 1.0) * ((t < RISE) | back)
    data["v(lop)"], data["v(lon)"] = lo / 2, -lo / 2
    during = np.select([t < RISE + 30e-9, t < FALL - END], [-150e-6, -20e-6], -10e-6)
    data["i(vdd)"] = np.where((t >= RISE) & (t <= FALL), during, -7.5e-3)
    data["v(done)"] = VDD * (t >= SCHEDULE.done + 0.1e-9)
    for bit in range(cosim.COUNT_BITS):
        data[f"v(count{bit})"] = np.full(len(t), VDD * ((count >> bit) & 1))
    return data


def judge(data, high=True):
    return dict(pd_test_bench.judge(data, VDD, high, RISE, FALL, SCHEDULE, True))


@pytest.fixture(scope="module")
def high_figures():
    return judge(record())


def test_judge_reads_the_nodes_at_the_end_of_power_down(high_figures):
    for name, level in LEVELS.items():
        assert high_figures[f"{name}_v"] == pytest.approx(level, abs=1e-6)
    assert high_figures["divout_low"] == 1
    assert high_figures["at_rails"] == 1
    assert high_figures["pd_ns"] == pytest.approx(63.0)
    assert high_figures["divout_at_pd_v"] == pytest.approx(VDD)


def test_judge_averages_the_supply_current_over_power_down(high_figures):
    # 150 uA for 30 ns, 20 uA, then 10 uA over the last 8 reference periods
    assert high_figures["idd_pd_ua"] == pytest.approx((150 * 30 + 20 * (30 - END * 1e9) + 10 * END * 1e9) / 60, abs=0.1)
    assert high_figures["idd_end_ua"] == pytest.approx(10.0, abs=0.01)


def test_judge_times_the_wake_up_and_reads_the_count(high_figures):
    # The LO is back 30 ns after pd falls, inside the reference period from 29.48 ns
    assert 29.4 <= high_figures["wake_ns"] <= 30.8
    assert high_figures["count"] == 37
    assert high_figures["expected_count"] == pytest.approx(36.63, abs=0.01)
    assert high_figures["next_reading_ok"] == 1
    assert high_figures["relocked"] == 1


def test_judge_of_the_low_phase():
    figures = judge(record(high=False), high=False)
    assert figures["divout_at_pd_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["next_reading_ok"] == 1


@pytest.mark.parametrize("high", [True, False])
def test_judge_of_a_run_that_left_the_first_runs_phase_fails(high):
    with pytest.raises(benches.BenchError, match="as in the first run"):
        judge(record(high=high), high=not high)


@pytest.mark.parametrize("count", [0, 18, 35, 39, 73])
def test_a_wrong_count_fails_the_next_reading(count):
    assert judge(record(count=count))["next_reading_ok"] == 0


def test_an_unlocked_lo_after_the_wake_up_is_not_relocked():
    figures = judge(record(lo_offset=0.3e6))
    assert figures["relocked"] == 0
    assert figures["next_reading_ok"] == 1


def test_a_late_wake_up_gives_no_time():
    figures = judge(record(wake=SCHEDULE.stop - FALL - 50e-9))
    assert "wake_ns" not in figures
    assert figures["relocked"] == 0


@pytest.mark.parametrize("name, level, at_rails, divout_low", [
    ("tspc8_state", 0.9, 0, 1),            # a state node at mid-rail
    ("convert_out", 0.3, 0, 1),
    ("divout", 1.8, 1, 0),                 # divout held high
    ("divout", 0.5, 0, 0),
])
def test_a_node_off_its_rail_or_divout_high_is_reported(name, level, at_rails, divout_low):
    figures = judge(record(levels={**LEVELS, name: level}))
    assert figures[f"{name}_v"] == pytest.approx(level, abs=1e-6)
    assert figures["at_rails"] == at_rails
    assert figures["divout_low"] == divout_low


@pytest.mark.parametrize("name", ["v(xdut.xpre.xtspc16.state)", "v(divout)", "i(vdd)", "v(lon)"])
def test_judge_of_a_record_without_a_vector_fails(name):
    data = record()
    del data[name]
    with pytest.raises(benches.BenchError, match="lacks"):
        judge(data)


def test_judge_of_a_record_without_the_counter_fails():
    data = record()
    del data["v(count5)"]
    with pytest.raises(cosim.CosimError):
        judge(data)
    data = record()
    data["v(done)"] = np.zeros(len(data["time"]))
    with pytest.raises(cosim.CosimError, match="never rose"):
        judge(data)


# ----------------------------------------------------------------------------
# Code and deck
# ----------------------------------------------------------------------------

def setup(corner="tt", vdd=1.8, temp=27.0, held=None):
    return benches.Setup(Path("run"), Path("header.spice"), Path("cells.spice"), vdd, corner, held=held, temp=temp)


@pytest.fixture
def free_runs(monkeypatch):
    read = []
    monkeypatch.setattr(benches, "free_running", lambda setup, code: read.append(code) or 2420.0)
    return read


@pytest.mark.parametrize("part, code", [
    (setup(), 6),                                      # the tabled code
    (setup(corner="ss_cold", vdd=1.62, temp=0.0), 3),
    (setup(held=9), 9),                                # a held code wins
    (setup(corner="ss_hot", vdd=1.62, temp=70.0, held=5), 5),
])
def test_part_code_holds_the_given_or_tabled_code(free_runs, part, code):
    assert pd_test_bench.part_code(part) == (code, 2420.0)
    assert free_runs == [code]


@pytest.mark.parametrize("part", [setup(corner="ss_hot", vdd=1.62, temp=70.0), setup(temp=70.0), setup(corner="")])
def test_part_code_without_a_code_fails(free_runs, part):
    with pytest.raises(benches.BenchError, match="code=N"):
        pd_test_bench.part_code(part)
    assert free_runs == []


def test_deck_drives_pd_and_saves_every_node():
    pd = pd_test_bench.pd_source(1.8, 63e-9, 123e-9)
    lines = benches.deck(setup(), 9, F_REF, 0.894, 1, 600e-9, 61e-9, probes=pd_test_bench.PROBES, pd=pd).splitlines()
    assert f"vpd pd 0 {pd}" in lines
    saved = next(line for line in lines if line.startswith(".save")).split()[1:]
    for vector in pd_test_bench.NODES.values():
        assert saved.count(vector) == 1


# ----------------------------------------------------------------------------
# Device voltages
# ----------------------------------------------------------------------------

def device(path, drain, gate, source, model="sky130_fd_pr__nfet_01v8"):
    return netlist.Device(path, model, drain, gate, source)


LOGIC = [device(f"xdut.xbias.{name}", "xdut.xbias.div_off", "pd", "vss") for name in pd_test_bench.ENABLE_LOGIC]
MACRO = [device("xdut.xbias.xp_diode", "xdut.xbias.pgate", "xdut.xbias.pgate", "vdd"),
         device("xdut.xcore.xm1", "xdut.tankp", "xdut.gp", "xdut.cs", "sky130_fd_pr__nfet_g5v0d10v5"),
         device("xdut.xpre.xcml.xout_down", "xdut.xpre.div2", "xdut.xpre.xcml.convert_out", "vss"),
         *LOGIC,
         device("xdut.xpre.xtspc16.xout_down", "divout", "xdut.xpre.xtspc16.state", "0")]


def test_watched_takes_the_prescaler_and_the_enable_logic():
    paths = [chosen.path for chosen in pd_test_bench.watched(MACRO)]
    assert paths == ["xdut.xpre.xcml.xout_down", *(logic.path for logic in LOGIC), "xdut.xpre.xtspc16.xout_down"]


def test_watched_without_its_devices_fails():
    with pytest.raises(benches.BenchError, match="xn_clamp"):
        pd_test_bench.watched([item for item in MACRO if item.path != "xdut.xbias.xn_clamp"])
    with pytest.raises(benches.BenchError, match="no prescaler device"):
        pd_test_bench.watched([item for item in MACRO if not item.path.startswith("xdut.xpre.")])


def test_device_probes_save_each_node_once_without_ground_or_the_decks_own():
    probes = pd_test_bench.device_probes(pd_test_bench.watched(MACRO))
    assert len(probes) == len(set(probes))
    assert probes[:len(pd_test_bench.PROBES)] == pd_test_bench.PROBES
    for vector in ("v(xdut.xpre.xcml.convert_out)", "v(xdut.xbias.div_off)", "v(pd)", "v(vss)"):
        assert vector in probes
    for vector in ("v(0)", "v(divout)", "v(lop)", "v(lon)"):
        assert vector not in probes


def stress_record():
    """Three devices with known peaks inside 20 to 60 ns, and a larger one outside it."""
    t = grid(80e-9)
    bump = lambda at, width: np.exp(-((t - at) / width) ** 2)
    return {"time": t,
            "v(vdd)": np.full(len(t), VDD),
            "v(vss)": np.zeros(len(t)),
            "v(hold)": 0.1 * bump(10e-9, 0.2e-9) - 0.03 * bump(30e-9, 0.2e-9),   # dips below ground at 30 ns
            "v(kicked)": VDD + 0.25 * bump(42e-9, 0.3e-9) + 0.4 * bump(70e-9, 0.3e-9),
            "v(low)": np.full(len(t), 0.1)}


STRESSED = [device("a", "kicked", "low", "vss"),         # drain-source 2.05 V at 42 ns
            device("b", "vdd", "hold", "low"),           # gate-drain -1.83 V at 30 ns
            device("c", "low", "kicked", "0")]           # gate-source 2.05 V, gate-drain 1.95 V


def test_peak_stress_reads_each_devices_worst_pair_in_the_window():
    peaks = pd_test_bench.peak_stress(stress_record(), STRESSED, 20e-9, 60e-9)
    assert [(peak.device, peak.pair) for peak in peaks] == [("a", "drain-source"), ("c", "gate-source"),
                                                            ("b", "gate-drain")]
    assert [peak.volts for peak in peaks] == pytest.approx([VDD + 0.25, VDD + 0.25, VDD + 0.03], abs=2e-4)
    assert [peak.time for peak in peaks] == pytest.approx([42e-9, 42e-9, 30e-9], abs=10e-12)


def test_peak_stress_orders_by_volts_whatever_the_device_order():
    record = stress_record()
    forward = pd_test_bench.peak_stress(record, STRESSED[1:], 20e-9, 60e-9)
    backward = pd_test_bench.peak_stress(record, STRESSED[:0:-1], 20e-9, 60e-9)
    assert [peak.device for peak in forward] == [peak.device for peak in backward] == ["c", "b"]


def test_peak_stress_leaves_out_what_lies_outside_the_window():
    record = stress_record()
    assert pd_test_bench.peak_stress(record, STRESSED[:1], 20e-9, 80e-9)[0].volts == pytest.approx(VDD + 0.4,
                                                                                                    abs=2e-4)
    assert pd_test_bench.peak_stress(record, STRESSED[1:2], 0.0, 20e-9)[0].volts == pytest.approx(VDD, abs=1e-9)


def test_peak_stress_of_a_bad_record_fails():
    record = stress_record()
    del record["v(hold)"]
    with pytest.raises(benches.BenchError, match="lacks v\\(hold\\)"):
        pd_test_bench.peak_stress(record, STRESSED, 20e-9, 60e-9)
    record = stress_record()
    record["v(low)"][4000] = np.nan
    with pytest.raises(MeasureError):
        pd_test_bench.peak_stress(record, STRESSED, 20e-9, 60e-9)
    with pytest.raises(MeasureError):
        pd_test_bench.peak_stress(stress_record(), STRESSED, 20e-9, 90e-9)
    with pytest.raises(benches.BenchError):
        pd_test_bench.peak_stress(stress_record(), [], 20e-9, 60e-9)
    with pytest.raises(benches.BenchError, match="lacks time"):
        pd_test_bench.peak_stress({"v(low)": np.zeros(3)}, STRESSED, 20e-9, 60e-9)


def test_report_stress_gives_the_highest(capsys):
    peaks = pd_test_bench.peak_stress(stress_record(), STRESSED, 20e-9, 60e-9)
    assert pd_test_bench.report_stress("wake-up", peaks, 40e-9) == pytest.approx(VDD + 0.25, abs=2e-4)
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 3
    volts, at = re.fullmatch(r"# wake-up: (\S+) V on a, drain-source, at (\S+) ns", lines[0]).groups()
    assert float(volts) == pytest.approx(VDD + 0.25, abs=2e-4)
    assert float(at) == pytest.approx(2.0, abs=0.01)
