# ----------------------------------------------------------------------------
# test_step_bench.py    Known answers and failures of the step response
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from epilot import benches, step_bench
from epilot.measure import MeasureError
from epilot.step_bench import period_means, step_response

import waveforms

F_REF = 814e6
T = 1 / F_REF
W = 2 * math.pi * F_REF
T_STEP = 120 * T                       # 147.4 ns
T_END = T_STEP + 160 * T               # 196.6 ns later
HOLD = 50e-9


def grid(stop, step=5e-12, seed=1):
    return waveforms.grid(stop, step, seed)


def ripple(t, size=0.02):
    """What the pair leaves on vcm when locked: 2 f_ref and the LO, with odd phases."""
    return size * np.cos(2 * W * t + 0.3) + 0.4 * size * np.cos(3 * W * t - 1.2)


def first_order(t, step=0.02, tau=20e-9, start=0.6, t_step=T_STEP):
    elapsed = np.clip(t - t_step, 0, None)
    return start + step * (1 - np.exp(-elapsed / tau))


def second_order(t, step=0.02, zeta=0.4, f_n=15e6, start=0.6, t_step=T_STEP):
    w_n = 2 * math.pi * f_n
    w_d = w_n * math.sqrt(1 - zeta ** 2)
    elapsed = np.clip(t - t_step, 0, None)
    decay = np.exp(-zeta * w_n * elapsed) / math.sqrt(1 - zeta ** 2)
    return start + step * (1 - decay * np.sin(w_d * elapsed + math.acos(zeta)))


# ----------------------------------------------------------------------------
# period_means
# ----------------------------------------------------------------------------

def test_period_means_remove_the_ripple_and_keep_a_ramp():
    t = grid(100e-9)
    means = period_means(t, 0.7 + ripple(t, size=0.1), F_REF, 10e-9, 90e-9)
    assert len(means) == 65                            # whole periods in 80 ns
    assert np.max(np.abs(means - 0.7)) < 1e-5
    ramp = period_means(t, 1e7 * t + ripple(t), F_REF, 10e-9, 90e-9)
    middles = 10e-9 + (np.arange(65) + 0.5) * T
    assert np.max(np.abs(ramp - 1e7 * middles)) < 1e-5


def test_period_means_bad_input_fails():
    t = grid(100e-9)
    y = 0.7 + ripple(t)
    bad = y.copy()
    bad[300] = np.nan
    for args in [(t, bad), (t[::-1], y), (t[:-1], y), ([], [])]:
        with pytest.raises(MeasureError):
            period_means(*args, F_REF, 10e-9, 90e-9)
    for f_ref, start, stop in [(0.0, 10e-9, 90e-9), (float("nan"), 10e-9, 90e-9), (F_REF, 10e-9, 10.5e-9),
                               (F_REF, 10e-9, 110e-9), (F_REF, -5e-9, 90e-9)]:
        with pytest.raises(MeasureError):
            period_means(t, y, f_ref, start, stop)


# ----------------------------------------------------------------------------
# step_response
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [8e-9, 20e-9])
@pytest.mark.parametrize("step", [0.02, -0.02])
def test_first_order_settles_at_tau_ln_100(tau, step):
    t = grid(T_END + 5e-9)
    result = step_response(t, first_order(t, step, tau) + ripple(t), F_REF, T_STEP, T_END, HOLD)
    assert result.settled and result.reason == "settled"
    assert result.before == pytest.approx(0.6, abs=1e-6)
    assert result.after == pytest.approx(0.6 + step, abs=2e-5)           # the tail left in the hold
    assert result.step == pytest.approx(step, abs=2e-5)
    assert result.settle_time == pytest.approx(tau * math.log(100), abs=1.5 * T)    # 36.8 or 92.1 ns
    assert result.overshoot_pct == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("zeta", [0.4, 0.6])
@pytest.mark.parametrize("step", [0.015, -0.015])
def test_second_order_overshoot(zeta, step):
    t = grid(T_END + 5e-9)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))          # 25.4 or 9.5 %
    result = step_response(t, second_order(t, step, zeta) + ripple(t), F_REF, T_STEP, T_END, HOLD)
    assert result.settled
    assert result.step == pytest.approx(step, rel=1e-3)
    assert result.overshoot_pct == pytest.approx(expected, abs=0.3)
    # the 1 % band is left for the last time a little before the envelope's own bound
    bound = math.log(100 / math.sqrt(1 - zeta ** 2)) / (zeta * 2 * math.pi * 15e6)
    assert 0.6 * bound < result.settle_time <= bound + T


def test_a_dip_against_the_step_is_not_overshoot():
    t = grid(T_END + 5e-9)
    dip = -0.5 * 0.02 * np.exp(-np.clip(t - T_STEP, 0, None) / 3e-9) * (t > T_STEP)
    result = step_response(t, first_order(t, 0.02, 10e-9) + dip, F_REF, T_STEP, T_END, HOLD)
    assert result.settled
    assert result.overshoot_pct == pytest.approx(0.0, abs=0.01)
    # the same dip on a step down rises past the final value's other side: still no overshoot
    result = step_response(t, first_order(t, -0.02, 10e-9) - dip, F_REF, T_STEP, T_END, HOLD)
    assert result.overshoot_pct == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("signal, words", [
    (lambda t: first_order(t) + 0.002 * np.sin(2 * math.pi * 10e6 * t) * (t > T_STEP), "within the last"),
    (lambda t: first_order(t, tau=80e-9), "within the last"),                                 # too slow
    (lambda t: first_order(t) + 0.01 * np.exp(-t / 40e-9), "before the step"),                # start-up left
])
def test_a_signal_that_never_settles_reports_so(signal, words):
    t = grid(T_END + 5e-9)
    result = step_response(t, signal(t), F_REF, T_STEP, T_END, HOLD)
    assert not result.settled
    assert result.overshoot_pct is None and result.settle_time is None
    assert words in result.reason


def test_step_response_bad_input_fails():
    t = grid(T_END + 5e-9)
    y = first_order(t)
    bad = y.copy()
    bad[1000] = np.inf
    for args in [(t, bad), (t[::-1], y), (t, y[:-1])]:
        with pytest.raises(MeasureError):
            step_response(*args, F_REF, T_STEP, T_END, HOLD)
    with pytest.raises(MeasureError, match="does not step"):
        step_response(t, np.full(len(t), 0.6), F_REF, T_STEP, T_END, HOLD)
    with pytest.raises(MeasureError):
        step_response(t, y, F_REF, T_STEP, T_END + 20e-9, HOLD)        # past the record
    with pytest.raises(MeasureError):
        step_response(t, y, F_REF, 30e-9, T_END, HOLD)                  # hold before the record
    with pytest.raises(MeasureError, match="no settling"):
        step_response(t, y, F_REF, T_STEP, T_STEP + 40e-9, HOLD)
    for tolerance, hold in [(0.0, HOLD), (1.0, HOLD), (float("nan"), HOLD), (0.01, 0.0), (0.01, -HOLD)]:
        with pytest.raises(MeasureError):
            step_response(t, y, F_REF, T_STEP, T_END, hold, tolerance)


# ----------------------------------------------------------------------------
# The bench's verdict and deck
# ----------------------------------------------------------------------------

def record(lo_offset=0.0, settle_tau=10e-9):
    """A locked LO and vcm stepping up at T_UP and back at T_DOWN, with cs held by the loop."""
    t = grid(step_bench.STOP)
    lo = 0.8 * np.cos(2 * math.pi * (3 * F_REF + lo_offset) * t + 0.4)
    vcm = (first_order(t, 0.012, settle_tau, 0.55, step_bench.T_UP)
           + first_order(t, -0.012, settle_tau, 0.0, step_bench.T_DOWN) + ripple(t))
    cs = 0.015 + 0.002 * np.exp(-np.abs(t - step_bench.T_UP) / 5e-9) + ripple(t, 0.005)
    return {"time": t, "v(lop)": lo / 2, "v(lon)": -lo / 2, "v(xdut.vcm)": vcm, "v(xdut.cs)": cs}


def test_judge_reads_both_steps_and_the_lock():
    figures = dict(step_bench.judge(record(), True))
    assert figures["vcm_before_v"] == pytest.approx(0.55, abs=1e-5)
    assert figures["vcm_after_v"] == pytest.approx(0.562, abs=1e-5)
    assert figures["vcm_step_mv"] == pytest.approx(12.0, abs=0.01)
    for prefix in ("vcm", "vcm_down"):
        assert figures[f"{prefix}_settle_ns"] == pytest.approx(10 * math.log(100), abs=1.5 * T * 1e9)
        assert figures[f"{prefix}_overshoot_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["vcm_settled"] == 1
    assert figures["locked"] == 1


def test_judge_of_an_unlocked_or_dead_lo():
    assert dict(step_bench.judge(record(lo_offset=0.3e6), True))["locked"] == 0
    assert dict(step_bench.judge(record(), False))["locked"] == 0


def test_judge_of_a_loop_that_does_not_settle_gives_no_times():
    figures = dict(step_bench.judge(record(settle_tau=60e-9), True))
    assert figures["vcm_settled"] == 0
    assert not any(name.endswith(("_settle_ns", "_overshoot_pct")) for name in figures)


@pytest.mark.parametrize("name", ["v(xdut.vcm)", "v(xdut.cs)", "v(lon)"])
def test_judge_of_a_record_without_a_vector_fails(name):
    data = record()
    del data[name]
    with pytest.raises(benches.BenchError, match="lacks"):
        step_bench.judge(data, True)


def test_steps_fall_on_whole_periods_within_the_budget():
    assert step_bench.T_UP * F_REF == pytest.approx(round(step_bench.T_UP * F_REF), abs=1e-9)
    assert step_bench.T_DOWN * F_REF == pytest.approx(round(step_bench.T_DOWN * F_REF), abs=1e-9)
    assert step_bench.LOCK_HOLD <= step_bench.T_UP < step_bench.T_DOWN < step_bench.STOP <= 600e-9
    assert (1 + step_bench.SHARE) ** 2 == pytest.approx(10 ** 0.1)


def test_deck_puts_the_step_sources_in_series_with_opposite_signs():
    setup = benches.Setup(Path("run"), Path("header.spice"), Path("cells.spice"), 1.8, "tt")
    plain = benches.deck(setup, 6, F_REF, 0.894, 0, 150e-9, 40e-9)
    assert "vrefp srcp 0 sin(0 0.447 814000000.0)" in plain.splitlines()
    assert "vrefn srcn 0 sin(0 -0.447 814000000.0)" in plain.splitlines()
    lines = benches.deck(setup, 6, F_REF, 0.894, 0, 550e-9, 0.0, steps=[(2e-7, 0.1), (4e-7, -0.1)],
                         probes=["v(xdut.vcm)"]).splitlines()
    sources = {line.split()[0]: line.split(None, 3)[1:] for line in lines if line.startswith(("vref", "vstep"))}
    assert sources["vrefp"][:2] == ["srcp", "stepp1"]
    assert sources["vstepp1"] == ["stepp1", "stepp2", "sin(0 0.0447 814000000.0 2e-07)"]
    assert sources["vstepp2"] == ["stepp2", "0", "sin(0 -0.0447 814000000.0 4e-07)"]
    assert sources["vstepn1"] == ["stepn1", "stepn2", "sin(0 -0.0447 814000000.0 2e-07)"]
    assert sources["vstepn2"] == ["stepn2", "0", "sin(0 0.0447 814000000.0 4e-07)"]
    assert any(line.startswith(".save") and line.endswith("v(xdut.vcm)") for line in lines)
    assert any(line.startswith("wrdata") and line.endswith("v(xdut.vcm)") for line in lines)
