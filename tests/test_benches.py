# ----------------------------------------------------------------------------
# test_benches.py    Whole-macro verdict on synthetic records
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from epilot import benches, cosim, measure, netlist, search

import waveforms

F_REF = 814e6
VDD = 1.8
SCHEDULE = cosim.plan(benches.TCLK_HZ, benches.TCLK_CYCLES, opens=benches.WHOLE_OPENS)
SPAN = SCHEDULE.closed - SCHEDULE.opened
EXPECTED = 3 * F_REF / 16 * SPAN


def record(count=round(EXPECTED), lo_offset=0.0, lo_amplitude=0.5, done_at=None):
    """A locked or unlocked LO, and the counter's outputs holding count from done_at on."""
    time = np.arange(SCHEDULE.opened - 10e-9, SCHEDULE.stop + 1e-12, 5e-12)
    lo = lo_amplitude * np.cos(2 * np.pi * (3 * F_REF + lo_offset) * time)
    done_at = SCHEDULE.done + 0.1e-9 if done_at is None else done_at
    data = {"time": time, "v(lop)": lo / 2, "v(lon)": -lo / 2, "v(done)": VDD * (time >= done_at)}
    for bit in range(cosim.COUNT_BITS):
        data[f"v(count{bit})"] = np.full(len(time), VDD * ((count >> bit) & 1))
    return data


def test_window_is_whole_and_long_enough():
    assert SCHEDULE.opened >= benches.WHOLE_OPENS
    assert SPAN == pytest.approx(benches.TCLK_CYCLES / benches.TCLK_HZ)
    assert EXPECTED == pytest.approx(36.63, abs=0.01)


def test_locked_part_with_right_count_passes():
    ok, count, f_div = benches.judge_whole(record(), F_REF, True, VDD, SCHEDULE)
    assert ok == 1
    assert count == 37
    assert f_div == pytest.approx(3 * F_REF / 16 / 1e6, rel=0.02)


def test_forced_tone_of_dead_tank_fails_though_count_is_right():
    ok, count, _ = benches.judge_whole(record(), F_REF, False, VDD, SCHEDULE)
    assert ok == 0
    assert count == 37


def test_unlocked_lo_fails_though_count_is_right():
    ok, _, _ = benches.judge_whole(record(lo_offset=0.3e6), F_REF, True, VDD, SCHEDULE)
    assert ok == 0


@pytest.mark.parametrize("count", [0, 18, 35, 39, 73])
def test_wrong_count_fails(count):
    ok, _, _ = benches.judge_whole(record(count=count), F_REF, True, VDD, SCHEDULE)
    assert ok == 0


def test_missing_trace_fails():
    data = record()
    del data["v(count3)"]
    with pytest.raises(cosim.CosimError):
        benches.judge_whole(data, F_REF, True, VDD, SCHEDULE)
    data = record()
    del data["v(lon)"]
    with pytest.raises(benches.BenchError):
        benches.judge_whole(data, F_REF, True, VDD, SCHEDULE)


def test_done_that_never_rises_fails():
    with pytest.raises(cosim.CosimError):
        benches.judge_whole(record(done_at=1.0), F_REF, True, VDD, SCHEDULE)


def test_code_bits_are_binary_weighted():
    assert benches.bits(0) == [0, 0, 0, 0]
    assert benches.bits(1) == [1, 0, 0, 0]
    assert benches.bits(8) == [0, 0, 0, 1]
    assert benches.bits(13) == [1, 0, 1, 1]


def test_stress_splits_thin_and_thick_and_takes_the_worst():
    devices = [netlist.Device("a", "sky130_fd_pr__nfet_01v8", "d", "g", "s"),
               netlist.Device("b", "sky130_fd_pr__nfet_g5v0d10v5", "d2", "g2", "s")]
    first, second = {0: 1.2, 1: 3.0}, {0: 2.1, 1: 2.5}
    assert benches.worst_stress(devices, [first, second]) == (2.1, 3.0)
    assert benches.worst_stress(devices, [second, first]) == (2.1, 3.0)


def test_lock_time_takes_the_later_edge():
    early, late = measure.LockTime(True, 12e-9, "settled"), measure.LockTime(True, 21e-9, "settled")
    assert benches.worst_lock_time({2400: early, 2484: late}) == 21e-9
    assert benches.worst_lock_time({2400: late, 2484: early}) == 21e-9


def test_lock_time_of_an_unsettled_edge_is_none():
    settled, never = measure.LockTime(True, 12e-9, "settled"), measure.LockTime(False, None, "phase moves")
    assert benches.worst_lock_time({2400: settled, 2484: never}) is None
    assert benches.worst_lock_time({2400: never, 2484: settled}) is None
    with pytest.raises(benches.BenchError):
        benches.worst_lock_time({})


def test_missing_stress_figure_fails():
    devices = [netlist.Device("a", "sky130_fd_pr__nfet_01v8", "d", "g", "s")]
    with pytest.raises(benches.BenchError):
        benches.worst_stress(devices, [{}])


# ----------------------------------------------------------------------------
# Reference power, divout reading, edge brackets
# ----------------------------------------------------------------------------

def test_reference_emf_follows_available_power():
    assert benches.reference_emf(0.0) == pytest.approx(0.894)
    assert benches.reference_emf(-6.0206) == pytest.approx(0.447, rel=1e-4)
    assert benches.reference_emf(1.0) / benches.reference_emf(-1.0) == pytest.approx(10 ** 0.1)


def divout_record(f_lo, stop=benches.DIVOUT_STOP, swing=VDD):
    time = np.arange(0, stop + 1e-12, 5e-12)
    return {"time": time, "v(divout)": swing * (np.sin(2 * np.pi * f_lo / 16 * time + 0.4) > 0)}


@pytest.mark.parametrize("f_lo", [2.17e9, 2.442e9, 2.83e9])
def test_divout_reads_the_lo_frequency(f_lo):
    assert benches.divided_frequency(divout_record(f_lo), VDD) == pytest.approx(f_lo, rel=2e-4)


def test_divout_stuck_or_missing():
    assert benches.divided_frequency(divout_record(2.4e9, swing=0.1), VDD) is None
    stuck = divout_record(2.4e9)
    stuck["v(divout)"][:] = VDD
    assert benches.divided_frequency(stuck, VDD) is None
    with pytest.raises(benches.BenchError):
        benches.divided_frequency({"time": stuck["time"]}, VDD)


# ----------------------------------------------------------------------------
# Start-up of the end codes
# ----------------------------------------------------------------------------

def start_record(f_lo=2.05e9, amplitude=0.3, growth=0.0, divide=16, divout_swing=VDD):
    """A free-running LO whose peak differential amplitude grows at growth per second from
    amplitude at the window's start, and divout at f_lo / divide."""
    time = waveforms.grid(benches.START_STOP, 10e-12)
    envelope = amplitude * np.exp(growth * (time - benches.START_WINDOW[0]))
    lo = envelope * np.sin(2 * np.pi * f_lo * time)
    divout = divout_swing * (np.sin(2 * np.pi * f_lo / divide * time + 0.3) > 0)
    return {"time": time, "v(lop)": VDD + lo / 2, "v(lon)": VDD - lo / 2, "v(divout)": divout}


@pytest.mark.parametrize("f_lo", [2.03e9, 2.8e9])
def test_settled_lo_divided_by_16_has_started(f_lo):
    read = benches.start_verdict(start_record(f_lo=f_lo, amplitude=0.3), VDD)
    assert read.started, read.reason
    assert read.amplitude == pytest.approx(0.3, rel=2e-3)
    assert read.f_lo == pytest.approx(f_lo, rel=1e-4)
    assert 16 * read.f_div == pytest.approx(f_lo, rel=1e-3)


@pytest.mark.parametrize("growth, words", [
    (-1 / 5e-9, "dead"),             # a kicked tank ringing down
    (-1 / 300e-9, "moved"),          # still dying slowly
    (1 / 300e-9, "moved"),           # still growing
])
def test_lo_not_settled_has_not_started(growth, words):
    read = benches.start_verdict(start_record(amplitude=0.3, growth=growth), VDD)
    assert not read.started
    assert words in read.reason


@pytest.mark.parametrize("divide, words", [
    (8, "does not divide"),
    (32, "no edges"),                # about three periods of divout in the window
])
def test_divout_off_by_a_stage_fails(divide, words):
    read = benches.start_verdict(start_record(divide=divide), VDD)
    assert not read.started
    assert words in read.reason


def test_divout_stuck_or_small_fails():
    read = benches.start_verdict(start_record(divout_swing=0.3), VDD)
    assert not read.started and "no edges" in read.reason
    record = start_record()
    record["v(divout)"][:] = 0.0
    assert "no edges" in benches.start_verdict(record, VDD).reason


def test_start_record_missing_or_garbled_fails():
    record = start_record()
    del record["v(divout)"]
    with pytest.raises(benches.BenchError):
        benches.start_verdict(record, VDD)
    record = start_record()
    record["v(lon)"][-40] = np.nan
    with pytest.raises(measure.MeasureError):
        benches.start_verdict(record, VDD)
    short = {name: values[:len(values) // 2] for name, values in start_record().items()}
    with pytest.raises(measure.MeasureError):
        benches.start_verdict(short, VDD)


def start_read(started, amplitude):
    return benches.StartRead(started, amplitude, 2.4e9, 1.5e8, "started" if started else "dead")


@pytest.mark.parametrize("order", [(0, 15), (15, 0)])
def test_worst_start_takes_both_codes(order):
    reads = {0: start_read(True, 0.33), 15: start_read(True, 0.19)}
    assert benches.worst_start({code: reads[code] for code in order}) == (True, 0.19)
    reads[15] = start_read(False, 0.0004)
    assert benches.worst_start({code: reads[code] for code in order}) == (False, 0.0004)
    reads = {0: start_read(False, 0.0), 15: start_read(True, 0.2)}
    assert benches.worst_start({code: reads[code] for code in order}) == (False, 0.0)
    with pytest.raises(benches.BenchError):
        benches.worst_start({})


@pytest.mark.parametrize("edge, outward, predicted", [
    (2336.9, -1, 2337.5),       # lower edge, prediction in its bracket
    (2364.7, -1, 2353.0),       # lower edge, prediction 11.7 MHz outside
    (2524.9, +1, 2548.0),       # upper edge, prediction 23 MHz outside
    (2548.3, +1, 2528.0),       # upper edge, prediction 20 MHz inside
])
def test_bracket_holds_the_edge(edge, outward, predicted):
    probed = []

    def locked_at(f_lo):
        probed.append(f_lo)
        return (f_lo - edge) * outward < 0

    inside, outside = benches.bracket(locked_at, predicted, outward)
    assert (inside - edge) * outward < 0 < (outside - edge) * outward
    assert len(probed) <= 4


def test_bracket_gives_up_on_a_dead_part():
    with pytest.raises(benches.BenchError, match="no bracket"):
        benches.bracket(lambda f_lo: False, 2340.0, -1)


@pytest.mark.parametrize("code_0_mhz, step_mhz", [
    (2700.0, 29.0),       # target near the middle of the bank
    (2540.0, 28.5),       # slow corner, target near code 2
])
def test_code_choice_gives_headroom_at_both_ends(monkeypatch, code_0_mhz, step_mhz):
    bank = {code: code_0_mhz - step_mhz * code for code in range(16)}
    monkeypatch.setattr(benches, "free_running", lambda setup, code, div_en=0: bank[code])
    choice = benches.pick_code(None)
    target = benches.CENTRE_MHZ + benches.PULL_MHZ
    nearest = min(bank, key=lambda code: abs(bank[code] - target))
    assert choice.code == nearest and choice.f_free == bank[nearest]
    assert choice.headroom_high == pytest.approx(code_0_mhz - target)
    assert choice.headroom_low == pytest.approx(target - bank[15])
    assert choice.headroom_high > 0 and choice.headroom_low > 0


def test_held_code_reads_the_parameter():
    assert benches.held_code(None) is None
    assert benches.held_code("") is None
    assert benches.held_code("7") == 7
    assert benches.held_code("12.0") == 12


@pytest.mark.parametrize("text", ["seven", "16", "-1", "7.5"])
def test_held_code_refuses_a_bad_parameter(text):
    with pytest.raises(benches.BenchError):
        benches.held_code(text)


# ----------------------------------------------------------------------------
# Corner codes
# ----------------------------------------------------------------------------

def test_corner_code_reads_the_table():
    assert benches.corner_code("tt", 1.8, 27.0) == 6
    assert benches.corner_code("ss_cold", 1.62, 0.0) == 3
    assert benches.corner_code("ff_hot", 1.98, 70.0) == 11


@pytest.mark.parametrize("corner, vdd, temp", [
    ("ss_hot", 1.62, 70.0),     # a crossing
    ("ss_cold", 1.8, 27.0),     # held-code record at 1.8 V and 27 C
    ("ff_hot", 1.98, 0.0),
    ("tt", 1.62, 27.0),
    ("", 1.8, 27.0),
])
def test_corner_code_of_other_conditions_is_none(corner, vdd, temp):
    assert benches.corner_code(corner, vdd, temp) is None


def lock_setup(corner, vdd, temp, seed="", held=None):
    return benches.Setup(None, None, None, vdd, corner, held=held, temp=temp, seed=seed)


@pytest.fixture
def bank_reads(monkeypatch):
    """Free-running reads and searches of a part whose search picks searched["code"]."""
    reads, searched = [], {"code": 3, "count": 0}

    def pick_code(setup, div_en=0):
        searched["count"] += 1
        return benches.Choice(searched["code"], 2416.0, 300.0, 200.0)

    def free_running(setup, code, div_en=0):
        reads.append(code)
        return 2410.0 + code

    monkeypatch.setattr(benches, "pick_code", pick_code)
    monkeypatch.setattr(benches, "free_running", free_running)
    return reads, searched


@pytest.mark.parametrize("corner, vdd, temp, code", [("ss_cold", 1.62, 0.0, 3), ("ff_hot", 1.98, 70.0, 11)])
def test_a_seed_holds_its_corners_code_without_a_search(bank_reads, capsys, corner, vdd, temp, code):
    reads, searched = bank_reads
    assert benches.lock_code(lock_setup(corner, vdd, temp, seed="4")) == (code, 2410.0 + code)
    assert reads == [code] and searched["count"] == 0
    assert f"code = {code}\n" in capsys.readouterr().out


def test_a_held_code_wins_over_the_table(bank_reads):
    reads, searched = bank_reads
    assert benches.lock_code(lock_setup("ss_cold", 1.62, 0.0, seed="4", held=5)) == (5, 2415.0)
    assert reads == [5] and searched["count"] == 0


@pytest.mark.parametrize("corner, vdd, temp, seed", [
    ("ss_cold", 1.62, 0.0, ""),       # nominal, agrees with the table
    ("ss_hot", 1.62, 70.0, "4"),      # seed at a crossing
    ("ss_cold", 1.8, 27.0, "4"),      # seed at other conditions
])
def test_search_runs_where_no_code_is_held(bank_reads, corner, vdd, temp, seed):
    reads, searched = bank_reads
    assert benches.lock_code(lock_setup(corner, vdd, temp, seed=seed)) == (3, 2416.0)
    assert reads == [] and searched["count"] == 1


def test_a_stale_table_fails_the_nominal_run(bank_reads):
    _, searched = bank_reads
    searched["code"] = 2
    with pytest.raises(benches.BenchError, match="picked code 2 at ss_cold, but CORNER_CODES holds 3"):
        benches.lock_code(lock_setup("ss_cold", 1.62, 0.0))
    searched["code"] = 5
    with pytest.raises(benches.BenchError, match="picked code 5 at tt, but CORNER_CODES holds 6"):
        benches.lock_code(lock_setup("tt", 1.8, 27.0))


def test_another_code_off_the_tabled_conditions_passes(bank_reads):
    _, searched = bank_reads
    searched["code"] = 2
    assert benches.lock_code(lock_setup("ss_cold", 1.8, 27.0))[0] == 2
    assert benches.lock_code(lock_setup("ss_hot", 1.62, 70.0))[0] == 2


def signoff_environment(monkeypatch, tmp_path, **values):
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(tmp_path),
                "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "0", "SIGNOFF_CORNER": "ss_cold"}
    settings.update(values)
    for name, value in settings.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


@pytest.mark.parametrize("temp, words", [(None, "SIGNOFF_TEMP not set"), ("cold", "temp reads 'cold'")])
def test_setup_without_a_temperature_fails(monkeypatch, tmp_path, temp, words):
    signoff_environment(monkeypatch, tmp_path, SIGNOFF_TEMP=temp)
    with pytest.raises(benches.BenchError, match=words):
        benches.setup()


@pytest.mark.parametrize("low_true, high_true, miss", [
    (2318.6, 2565.2, 0.0),        # predictions close to both edges
    (2318.6, 2565.2, 13.0),       # both predictions 13 MHz outward
    (2331.9, 2552.1, -21.0),      # both 21 MHz inward
])
def test_range_at_the_bench_resolution_is_short_never_long(low_true, high_true, miss):
    locked_at = lambda f_lo: low_true < f_lo < high_true
    edges = []
    for true, outward in ((low_true, -1), (high_true, +1)):
        edge, _ = search.find_edge(locked_at, *benches.bracket(locked_at, true + outward * miss, outward),
                                   benches.EDGE_RESOLUTION_MHZ)
        assert 0 <= (true - edge) * outward <= benches.EDGE_RESOLUTION_MHZ
        edges.append(edge)
    assert 0 <= (high_true - low_true) - (edges[1] - edges[0]) <= 2 * benches.EDGE_RESOLUTION_MHZ
    assert benches.EDGE_RESOLUTION_MHZ == 8.0
