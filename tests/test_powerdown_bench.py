# ----------------------------------------------------------------------------
# test_powerdown_bench.py    Known answers and failures of the power-down bench
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from epilot import benches, measure, powerdown_bench
from epilot.measure import MeasureError
from epilot.powerdown_bench import F_REF, FIRST_STOP, LONG_STOP, PD_FALL, WINDOW, wake_time

import waveforms

W = 2 * math.pi * F_REF
VDD = 1.8

# Levels of the synthetic record in power-down, in volts
RESTING = {"v(xdut.xcore.src)": 0.026, "v(xdut.cs)": 3e-6, "v(xdut.vcm)": 5e-5, "v(xdut.gp)": 6e-5,
           "v(xdut.gn)": 4e-5, "v(xdut.tankp)": VDD, "v(xdut.tankn)": VDD - 1e-4, "v(divout)": 4e-7,
           "v(xdut.nb_osc)": 3e-8, "v(xdut.nb_buf)": 1e-8, "v(xdut.nb_div)": 2e-7, "v(xdut.xbias.pgate)": VDD,
           "v(xdut.xbuf.common)": 3.5e-5, "v(xdut.xpre.xcml.clock_bias)": VDD}


def grid(stop, step=5e-12, seed=1):
    return waveforms.grid(stop, step, seed)


def waking_lo(t, start=60e-9, error_deg=90.0, tau=10e-9, final=0.4, offset=0.0, leak=0.0):
    """A differential LO, dead until start after pd falls but for a forced leak (peak, V) on the
    final phase, then at 3*F_REF with a phase error of error_deg decaying with tau onto final
    (radians), plus a frequency offset (Hz)."""
    elapsed = np.clip(t - PD_FALL - start, 0, None)
    running = t >= PD_FALL + start
    phase = final + np.radians(error_deg) * np.exp(-elapsed / tau) + 2 * math.pi * offset * elapsed
    amplitude = np.where(running, 0.8 * (1 - np.exp(-elapsed / 2e-9)), leak)
    return amplitude * np.cos(3 * W * t + phase)


def record(stop, idd_ua=0.5, **lo_options):
    """A wake-up record: pd high until PD_FALL, the reference's 2 mA through the pair's gate
    capacitance on i(vdd), and the levels of RESTING until pd falls."""
    t = grid(stop)
    off = t < PD_FALL
    lo = waking_lo(t, **lo_options)
    common = np.where(off, VDD, 1.4)
    data = {"time": t, "v(lop)": common + lo / 2, "v(lon)": common - lo / 2,
            "i(vdd)": np.where(off, -idd_ua * 1e-6 - 2e-3 * np.sin(W * t + 0.3), -6e-3),
            "v(pd)": VDD * off}
    for vector, level in RESTING.items():
        data[vector] = np.where(off, level + 1e-3 * np.sin(W * t), 0.5)
    for bit, share in enumerate((1, 0, 0, 1)):
        data[f"i(vb{bit})"] = np.full(len(t), -11.6e-6 * share)
    return data


# ----------------------------------------------------------------------------
# wake_time
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, error_deg, tau", [(60e-9, 90.0, 10e-9), (20e-9, -60.0, 25e-9), (150e-9, 45.0, 5e-9)])
def test_wake_time_of_a_tank_that_starts_and_settles(start, error_deg, tau):
    t = grid(FIRST_STOP)
    expected = start + tau * math.log(abs(error_deg) / 5.0)           # 88.9, 82.1 and 161.0 ns
    wake = wake_time(t, waking_lo(t, start, error_deg, tau), F_REF, PD_FALL)
    assert wake.settled and wake.reason == "settled"
    assert wake.time == pytest.approx(expected, abs=1.5 / F_REF)


def test_steady_leak_on_the_final_phase_is_not_lock():
    t = grid(FIRST_STOP)
    lo = waking_lo(t, start=150e-9, error_deg=0.0, leak=1e-3)
    assert measure.lock_time(t, lo, F_REF, 5.0, 100e-9, t_start=PD_FALL).time == pytest.approx(PD_FALL, abs=1e-12)
    wake = wake_time(t, lo, F_REF, PD_FALL)
    assert wake.time == pytest.approx(150e-9, abs=1.01 / F_REF)


@pytest.mark.parametrize("options, words", [
    ({"offset": 1e6}, "phase moves"),                  # runs 1 MHz off the reference
    ({"error_deg": 170.0, "tau": 200e-9}, "phase moves"),   # still settling at the end
    ({"start": 1.0, "leak": 1e-3}, "amplitude"),       # the tank never starts
])
def test_wake_up_that_never_locks_gives_no_time_and_a_reason(options, words):
    t = grid(FIRST_STOP)
    wake = wake_time(t, waking_lo(t, **options), F_REF, PD_FALL)
    assert not wake.settled and wake.time is None
    assert words in wake.reason


def test_wake_time_of_a_bad_record_fails():
    t = grid(FIRST_STOP)
    lo = waking_lo(t)
    bad = lo.copy()
    bad[2000] = np.nan
    for args in [(t, bad), (t[::-1], lo), (t[:-1], lo)]:
        with pytest.raises(MeasureError):
            wake_time(*args, F_REF, PD_FALL)
    short = t < PD_FALL + 90e-9
    with pytest.raises(MeasureError, match="too short"):
        wake_time(t[short], lo[short], F_REF, PD_FALL)


# ----------------------------------------------------------------------------
# Currents and levels
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("idd_ua", [0.5, 4.0])
def test_supply_current_averages_out_the_reference(idd_ua):
    data = record(200e-9, idd_ua=idd_ua)
    assert powerdown_bench.supply_ua(data) == pytest.approx(idd_ua, abs=0.01)
    # the same record read across the fall takes in the running macro's 6 mA
    assert powerdown_bench.supply_ua(data, (WINDOW[0], PD_FALL + 10e-9)) > 1000


def test_current_over_a_window_outside_the_record_fails():
    data = record(200e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        powerdown_bench.supply_ua(data, (10e-9, 300e-9))
    late = {name: values[data["time"] > 20e-9] for name, values in data.items()}
    with pytest.raises(MeasureError, match="outside the record"):
        powerdown_bench.supply_ua(late)
    del data["i(vdd)"]
    with pytest.raises(benches.BenchError, match="lacks"):
        powerdown_bench.supply_ua(data)


def test_levels_are_window_means_in_their_units():
    figures = dict(powerdown_bench.levels(record(200e-9)))
    assert figures["pd_src_mv"] == pytest.approx(26.0, abs=0.01)
    assert figures["pd_vcm_mv"] == pytest.approx(0.05, abs=0.01)
    assert figures["pd_tankp_v"] == pytest.approx(VDD, abs=1e-4)
    assert figures["pd_tankn_v"] == pytest.approx(VDD - 1e-4, abs=1e-5)
    assert figures["pd_pgate_v"] == pytest.approx(VDD, abs=1e-4)
    assert figures["pd_lop_v"] == pytest.approx(VDD, abs=1e-4)
    assert set(figures) == {name for name, _, _ in powerdown_bench.LEVELS}


def test_bank_pins_add_with_the_source_sign():
    assert powerdown_bench.bank_pins_ua(record(200e-9)) == pytest.approx(23.2, abs=1e-6)


# ----------------------------------------------------------------------------
# The verdict on one record
# ----------------------------------------------------------------------------

def test_judge_reads_the_current_levels_wake_and_lock():
    figures, wake, verdict = powerdown_bench.judge_wake(record(FIRST_STOP, idd_ua=0.7), True)
    figures = dict(figures)
    assert figures["idd_pd_ref_ua"] == pytest.approx(0.7, abs=0.01)
    assert figures["pd_src_mv"] == pytest.approx(26.0, abs=0.01)
    assert wake.time == pytest.approx(60e-9 + 10e-9 * math.log(18), abs=1.5 / F_REF)
    assert verdict.locked
    _, _, dead = powerdown_bench.judge_wake(record(FIRST_STOP), False)
    assert not dead.locked


@pytest.mark.parametrize("vector", ["v(xdut.xcore.src)", "v(lon)", "i(vdd)", "v(xdut.xbias.pgate)"])
def test_judge_of_a_record_without_a_vector_fails(vector):
    data = record(FIRST_STOP)
    del data[vector]
    with pytest.raises(benches.BenchError, match="lacks"):
        powerdown_bench.judge_wake(data, True)


def test_garbled_or_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        powerdown_bench.read_run(tmp_path / "03_wake")
    folder = tmp_path / "03_wake"
    folder.mkdir()
    (folder / "wave.txt").write_text(" time v(lop) v(lon) i(vdd) v(pd)\n 0 1.8 1.8 -1e-9 1.8\n 5e-12 1.8 x -1e-9 1.8\n")
    with pytest.raises(MeasureError, match="not a number"):
        powerdown_bench.read_run(folder)
    (folder / "wave.txt").write_text(" time v(lop) v(lon) i(vdd)\n 0 1.8 1.8 -1e-9\n 5e-12 1.8 1.8 -1e-9\n")
    with pytest.raises(benches.BenchError, match="v\\(pd\\)"):
        powerdown_bench.read_run(folder)


# ----------------------------------------------------------------------------
# Timing and the bench's runs
# ----------------------------------------------------------------------------

def test_window_is_whole_periods_before_the_fall_and_the_runs_reach_the_limit():
    periods = (WINDOW[1] - WINDOW[0]) * F_REF
    assert periods == pytest.approx(round(periods), abs=1e-9)
    assert WINDOW[1] < PD_FALL
    assert FIRST_STOP == pytest.approx(PD_FALL + 400e-9)
    assert LONG_STOP == pytest.approx(PD_FALL + 1000e-9 + benches.LOCK_HOLD)


def test_deck_holds_pd_high_until_the_fall():
    setup = benches.Setup(Path("run"), Path("header.spice"), Path("cells.spice"), VDD, "tt")
    lines = benches.deck(setup, 9, F_REF, 0.894, 0, FIRST_STOP, 0.0, probes=powerdown_bench.PROBES,
                         pd=powerdown_bench.pd_source(VDD)).splitlines()
    assert "vpd pd 0 pwl(0 1.8 4e-08 1.8 4.01e-08 0)" in lines
    saved = next(line for line in lines if line.startswith(".save")).split()
    assert {"v(xdut.xcore.src)", "v(pd)", "i(vb3)", "v(divout)"} <= set(saved)


def fake_bench(monkeypatch, wakes, corners="all"):
    """Runs the bench at tt on synthetic records, one LO option set a wake-up run, and returns the
    runs' names and stops."""
    runs = []

    def simulate(setup, name, code, f_ref, amplitude, div_en, stop, start, **options):
        runs.append((name, stop))
        if name == "pd_quiet":
            assert amplitude == 0 and options["pd"] == "1.8"
            return record(stop, idd_ua=0.02), {}
        if name == "pd_ref":
            assert amplitude > 0 and options["pd"] == "1.8"
            return record(stop), {}
        return record(stop, **wakes[len(runs) - 2]), {}

    def part_code(setup, free_run=True):
        return 9, 2413.0 if free_run else None

    monkeypatch.setattr(benches, "simulate", simulate)
    monkeypatch.setattr(powerdown_bench, "part_code", part_code)
    powerdown_bench.bench_powerdown(benches.Setup(Path("run"), Path("h"), Path("c"), VDD, "tt"), corners)
    return runs


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_an_early_wake_up_runs_once(monkeypatch, capsys):
    assert fake_bench(monkeypatch, [{}]) == [("pd_quiet", WINDOW[1]), ("wake", FIRST_STOP)]
    figures = printed(capsys.readouterr().out)
    assert figures["idd_pd_ua"] == pytest.approx(0.02, abs=0.01)
    assert figures["idd_pd_ref_ua"] == pytest.approx(0.5, abs=0.01)
    assert figures["wake_ns"] == pytest.approx(88.9, abs=1.5e9 / F_REF)
    assert figures["locked"] == 1


def test_a_late_wake_up_runs_again_to_the_limit(monkeypatch, capsys):
    late = {"start": 350e-9}                             # settles at 378.9 ns, held only in the long run
    runs = fake_bench(monkeypatch, [late, late], "ss_cold,tt")
    assert runs == [("pd_quiet", WINDOW[1]), ("wake", FIRST_STOP), ("wake", LONG_STOP)]
    figures = printed(capsys.readouterr().out)
    assert figures["wake_ns"] == pytest.approx(378.9, abs=1.5e9 / F_REF)


def test_a_wake_up_that_never_locks_prints_no_time(monkeypatch, capsys):
    never = {"offset": 1e6}
    assert [stop for name, stop in fake_bench(monkeypatch, [never, never]) if name == "wake"] == [FIRST_STOP, LONG_STOP]
    output = capsys.readouterr()
    figures = printed(output.out)
    assert "wake_ns" not in figures
    assert figures["locked"] == 0
    assert "phase moves" in output.err and "never passed the lock rule" in output.err


def test_a_corner_left_out_of_the_wake_list_stops_in_power_down(monkeypatch, capsys):
    assert fake_bench(monkeypatch, [], "ss_cold") == [("pd_quiet", WINDOW[1]), ("pd_ref", WINDOW[1])]
    output = capsys.readouterr()
    figures = printed(output.out)
    assert figures["idd_pd_ref_ua"] == pytest.approx(0.5, abs=0.01)
    assert figures["pd_src_mv"] == pytest.approx(26.0, abs=0.01)
    assert "wake_ns" not in figures and "locked" not in figures
    assert "leaves out" in output.err


@pytest.mark.parametrize("corners, wakes", [("all", True), ("ss_cold", False), ("ss_cold, tt", True),
                                            ("tt_hot", False)])
def test_wake_list(corners, wakes):
    assert powerdown_bench.wakes_at("tt", corners) is wakes


def test_empty_wake_list_fails():
    with pytest.raises(benches.BenchError):
        powerdown_bench.wakes_at("tt", " , ")
