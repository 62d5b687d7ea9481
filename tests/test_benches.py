# ----------------------------------------------------------------------------
# test_benches.py    Whole-macro verdict on synthetic records
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from epilot import benches, netlist

F_REF = 814e6
VDD = 1.8
STOP = 440e-9
WINDOW = (180e-9, STOP)


def record(lo_offset=0.0, divide=16.0, tclk=25e6, lo_amplitude=0.5):
    time = np.arange(0, STOP + 1e-12, 5e-12)
    lo = lo_amplitude * np.cos(2 * np.pi * (3 * F_REF + lo_offset) * time)
    divout = VDD * (np.sin(2 * np.pi * 3 * F_REF / divide * time + 0.3) > 0)
    clock = VDD * (np.sin(2 * np.pi * tclk * time - 1.0) > 0)
    return {"time": time, "v(lop)": lo / 2, "v(lon)": -lo / 2, "v(divout)": divout, "v(tclk)": clock}


def test_locked_part_with_right_count_passes():
    ok, count, f_div = benches.judge_whole(record(), F_REF, True, VDD, WINDOW)
    assert ok == 1
    assert abs(count - 3 * F_REF / 16 * 6 / 25e6) <= 1
    assert f_div == pytest.approx(3 * F_REF / 16 / 1e6, rel=0.04)


def test_forced_tone_of_dead_tank_fails_though_count_is_right():
    ok, count, _ = benches.judge_whole(record(), F_REF, False, VDD, WINDOW)
    assert ok == 0
    assert abs(count - 3 * F_REF / 16 * 6 / 25e6) <= 1


def test_unlocked_lo_fails_though_count_is_right():
    ok, _, _ = benches.judge_whole(record(lo_offset=0.3e6), F_REF, True, VDD, WINDOW)
    assert ok == 0


@pytest.mark.parametrize("divide", [8.0, 14.0, 18.0, 32.0])
def test_wrong_division_fails(divide):
    ok, _, _ = benches.judge_whole(record(divide=divide), F_REF, True, VDD, WINDOW)
    assert ok == 0


def test_missing_trace_fails():
    data = record()
    del data["v(divout)"]
    with pytest.raises(benches.BenchError):
        benches.judge_whole(data, F_REF, True, VDD, WINDOW)


def test_too_few_clock_edges_fails():
    with pytest.raises(benches.BenchError):
        benches.judge_whole(record(tclk=5e6), F_REF, True, VDD, WINDOW)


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


def test_missing_stress_figure_fails():
    devices = [netlist.Device("a", "sky130_fd_pr__nfet_01v8", "d", "g", "s")]
    with pytest.raises(benches.BenchError):
        benches.worst_stress(devices, [{}])
