# ----------------------------------------------------------------------------
# test_measure.py    Known answers and failures of the waveform measurements
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from epilot.measure import (LockResult, MeasureError, average, count_rising, frequency, harmonics,
                            load_wrdata, lock_time, lock_verdict, peak_amplitude, period_amplitudes, period_phases, rejection_dbc,
                            tone, uniform)

import waveforms

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 814e6                       # 3 * F_REF = 2442 MHz, mid band
W = 2 * math.pi * F_REF


def grid(stop, step=2e-12, seed=1):
    return waveforms.grid(stop, step, seed)


def locked_tone(t, phase=0.4, h1=0.06, h2=0.6 * 10 ** -1.5, amplitude=0.6, offset=0.0):
    """A 3*F_REF tone (plus offset, Hz) with a 1st harmonic at -20 dBc and a 2nd at -30 dBc."""
    return (amplitude * np.cos(2 * math.pi * (3 * F_REF + offset) * t + phase)
            + h1 * np.cos(W * t + 1.1) + h2 * np.cos(2 * W * t - 0.7))


# ----------------------------------------------------------------------------
# load_wrdata
# ----------------------------------------------------------------------------

def test_load_valid_lowercases_and_drops_repeated_time():
    data = load_wrdata(CASES / "wrdata_valid.txt")
    assert list(data) == ["time", "v(lop)", "i(vdd)"]
    assert np.array_equal(data["time"], [0.0, 1e-12, 2e-12])
    assert np.array_equal(data["v(lop)"], [0.9, 0.95, 1.0])       # first of the repeated time kept
    assert np.array_equal(data["i(vdd)"], [-1e-3, -2e-3, -3e-3])


@pytest.mark.parametrize("name, words", [
    ("wrdata_missing.txt", "cannot read"),
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_short.txt", ":3: 2 values for 3"),
    ("wrdata_decreasing.txt", "time decreases"),
    ("wrdata_nan.txt", "NaN"),
])
def test_load_bad_files_fail(name, words):
    with pytest.raises(MeasureError, match=words):
        load_wrdata(CASES / name)


@pytest.mark.parametrize("text", [
    "",
    "\n  \n",
    " time v(lop)\n",
    " 0.0 1.0\n 1e-12 2.0\n",                           # no vector names
    " time v(a) V(A)\n 0 1 2\n 1e-12 1 2\n",           # a name twice
    " time v(a)\n 0 1\n 1e-12 1_0\n",                  # Python's float() would take this
    " time v(a)\n 0 1\n 1e-12 1.2.3\n",
    " time v(a)\n 0 1\n 1e-12 inf\n",
])
def test_load_other_bad_text_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        load_wrdata(path)


# ----------------------------------------------------------------------------
# uniform, tone, period_phases
# ----------------------------------------------------------------------------

def test_uniform_is_linear_on_an_even_grid():
    t_u, y_u = uniform([0.0, 1e-9, 3e-9], [0.0, 1.0, 0.0], 0.5e-9)
    assert np.allclose(t_u, np.arange(7) * 0.5e-9)
    assert np.allclose(y_u, [0, 0.5, 1.0, 0.75, 0.5, 0.25, 0.0])
    with pytest.raises(MeasureError):
        uniform([0.0, 1e-9], [0.0, 1.0], 0.0)


@pytest.mark.parametrize("phase", [-1.0, 0.0, 0.4, 2.5])
def test_tone_amplitude_and_sign_of_phase(phase):
    t = grid(20e-9)
    f = 3 * F_REF
    y = 0.5 * np.cos(2 * math.pi * f * t + phase) + 0.2
    start = 3.3e-9                                    # not a whole number of periods from zero
    a = tone(t, y, f, start, start + 30 / f)
    assert abs(a) == pytest.approx(0.5, rel=2e-4)     # peak, not rms, and the 0.2 V offset is gone
    assert np.angle(a) == pytest.approx(phase, abs=1e-3)


def test_tone_of_a_sine_lags_by_90_degrees():
    t = grid(10e-9)
    f = 3 * F_REF
    a = tone(t, 0.3 * np.sin(2 * math.pi * f * t), f, 1e-9, 1e-9 + 15 / f)
    assert math.degrees(np.angle(a)) == pytest.approx(-90.0, abs=0.05)


def test_tone_bad_windows_fail():
    t = grid(10e-9)
    y = np.cos(2 * math.pi * 3 * F_REF * t)
    for start, stop in [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (5e-9, 5e-9 + 0.2e-9)]:
        with pytest.raises(MeasureError):
            tone(t, y, 3 * F_REF, start, stop)
    bad = y.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        tone(t, bad, 3 * F_REF, 1e-9, 5e-9)
    with pytest.raises(MeasureError):
        tone(t[::-1], y, 3 * F_REF, 1e-9, 5e-9)
    with pytest.raises(MeasureError):
        tone([], [], 3 * F_REF, 1e-9, 5e-9)


def test_period_phases_flat_with_low_harmonics():
    t = grid(150e-9)
    phases = period_phases(t, locked_tone(t), F_REF, 3, 20e-9, 120e-9)
    assert len(phases) == 81                          # whole reference periods in 100 ns
    assert np.ptp(phases) < 0.1
    assert np.mean(phases) == pytest.approx(math.degrees(0.4), abs=0.05)


def test_period_amplitudes_follow_a_step_of_the_tone():
    t = grid(60e-9)
    edge = 10e-9 + 20 / F_REF
    y = np.where(t < edge, 0.6, 0.15) * np.cos(3 * W * t + 0.4) + 0.06 * np.cos(W * t + 1.1)
    amplitudes = period_amplitudes(t, y, F_REF, 3, 10e-9, 50e-9)
    assert len(amplitudes) == 32
    assert np.allclose(amplitudes[:20], 0.6, rtol=2e-4)
    assert np.allclose(amplitudes[21:], 0.15, rtol=2e-4)
    assert amplitudes[20] == pytest.approx(0.15, abs=0.002)        # the edge's sample straddles it
    assert period_amplitudes(t, y, F_REF, 1, 10e-9, 50e-9) == pytest.approx(np.full(32, 0.06), rel=1e-2)
    with pytest.raises(MeasureError):
        period_amplitudes(t, y, F_REF, 3, 10e-9, 70e-9)


def test_period_phases_and_harmonics_bad_arguments_fail():
    t = grid(20e-9)
    y = locked_tone(t)
    with pytest.raises(MeasureError):
        period_phases(t, y, F_REF, 3, 1e-9, 1e-9 + 0.9 / F_REF)          # not one whole period
    with pytest.raises(MeasureError):
        period_phases(t, y, F_REF, 0, 1e-9, 10e-9)
    with pytest.raises(MeasureError):
        harmonics(t, y, F_REF, 1e-9, 2.5)


def test_window_may_end_a_printing_digit_past_the_record():
    t = grid(20e-9)
    y = locked_tone(t)
    assert abs(tone(t, y, 3 * F_REF, 20e-9 - 30 / (3 * F_REF), 20e-9 * (1 + 1e-9))) > 0.5
    with pytest.raises(MeasureError):
        tone(t, y, 3 * F_REF, 20e-9 - 30 / (3 * F_REF), 20e-9 + 1e-12)


def test_period_phases_follow_a_frequency_offset_with_its_sign():
    t = grid(150e-9)
    for offset in (0.3e6, -0.3e6):
        phases = period_phases(t, locked_tone(t, offset=offset), F_REF, 3, 20e-9, 120e-9)
        slope = np.polyfit(np.arange(len(phases)), phases, 1)[0]
        assert slope == pytest.approx(360 * offset / F_REF, rel=1e-3)


# ----------------------------------------------------------------------------
# lock_verdict
# ----------------------------------------------------------------------------

def test_locked_tone_reads_locked():
    t = grid(150e-9)
    result = lock_verdict(t, locked_tone(t), F_REF, 20e-9, 120e-9, free_running_ok=True)
    assert isinstance(result, LockResult)
    assert result.locked and not result.slipped and result.reason == "locked"
    assert result.drift_deg < 0.01
    assert result.amplitude == pytest.approx(0.6, rel=2e-4)


def test_small_offset_stays_locked_and_0p3_mhz_does_not():
    t = grid(150e-9)
    near = lock_verdict(t, locked_tone(t, offset=0.01e6), F_REF, 20e-9, 120e-9, True)
    assert near.locked
    far = lock_verdict(t, locked_tone(t, offset=0.3e6), F_REF, 20e-9, 120e-9, True)
    assert not far.locked and not far.slipped
    assert far.drift_deg == pytest.approx(80 * 360 * 0.3e6 / F_REF, rel=0.02)    # 10.6 degrees
    assert "drift" in far.reason


def test_forced_tone_without_free_running_is_not_locked():
    t = grid(150e-9)
    result = lock_verdict(t, locked_tone(t), F_REF, 20e-9, 120e-9, free_running_ok=False)
    assert not result.locked
    assert result.drift_deg < 0.1                      # the phase is perfect: only the flag decides
    assert "free-running" in result.reason


def test_short_window_fails_and_dead_tone_is_not_locked():
    t = grid(150e-9)
    with pytest.raises(MeasureError):
        lock_verdict(t, locked_tone(t), F_REF, 20e-9, 70e-9, True)
    dead = lock_verdict(t, locked_tone(t, amplitude=1e-3, h1=0, h2=0), F_REF, 20e-9, 120e-9, True)
    assert not dead.locked
    assert dead.amplitude == pytest.approx(1e-3, rel=1e-2)
    assert "amplitude" in dead.reason


def test_phase_step_and_fast_beat_are_slips():
    t = grid(150e-9)
    edge = 20e-9 + 40 / F_REF
    stepped = np.where(t < edge, np.cos(3 * W * t), np.cos(3 * W * t + math.radians(120)))
    result = lock_verdict(t, stepped, F_REF, 20e-9, 120e-9, True)
    assert result.slipped and not result.locked and result.reason == "cycle slip"
    beat = lock_verdict(t, locked_tone(t, offset=20e6), F_REF, 20e-9, 120e-9, True)
    assert beat.slipped and beat.drift_deg >= 360 and not beat.locked


# ----------------------------------------------------------------------------
# lock_time
# ----------------------------------------------------------------------------

def settling_tone(t, error_deg=90.0, tau=5e-9, final=0.4, offset=0.0, wobble_deg=0.0):
    """A 3*F_REF tone whose phase error decays as error_deg * exp(-t / tau) onto final (radians),
    plus a frequency offset (Hz) and a lasting 25 MHz phase wobble of wobble_deg."""
    phase = (final + np.radians(error_deg) * np.exp(-t / tau) + 2 * math.pi * offset * t
             + np.radians(wobble_deg) * np.sin(2 * math.pi * 25e6 * t))
    return 0.6 * np.cos(3 * W * t + phase) + 0.06 * np.cos(W * t + 1.1)


@pytest.mark.parametrize("error_deg, tolerance_deg", [(90.0, 5.0), (-90.0, 5.0), (90.0, 10.0), (40.0, 5.0)])
def test_lock_time_of_an_exponential_settling(error_deg, tolerance_deg):
    t = grid(150e-9)
    expected = 5e-9 * math.log(abs(error_deg) / tolerance_deg)         # 14.5, 11.0 and 10.4 ns
    result = lock_time(t, settling_tone(t, error_deg), F_REF, tolerance_deg, 100e-9)
    assert result.settled and result.reason == "settled"
    assert result.time == pytest.approx(expected, abs=1.5 / F_REF)      # within the period it falls in


def test_lock_time_of_a_phase_step_and_a_late_start():
    t = grid(150e-9)
    step = 30e-9
    stepped = np.where(t < step, np.cos(3 * W * t), np.cos(3 * W * t + math.radians(60)))
    result = lock_time(t, stepped, F_REF, 5.0, 100e-9)
    assert step <= result.time <= step + 1.01 / F_REF
    # a tank that is dead until 8 ns and then on its final phase
    late = np.where(t < 8e-9, 0.0, np.cos(3 * W * t + 0.4))
    assert lock_time(t, late, F_REF, 5.0, 100e-9).time == pytest.approx(8e-9, abs=1.01 / F_REF)


@pytest.mark.parametrize("options, words", [
    ({"offset": 1e6}, "phase moves"),                 # 1 MHz off: 35 degrees over the hold
    ({"wobble_deg": 20.0}, "phase moves"),            # a ring that never decays
    ({"tau": 60e-9}, "phase moves"),                  # still 16 degrees off at 100 ns
])
def test_lock_time_of_a_record_that_never_settles(options, words):
    t = grid(150e-9)
    result = lock_time(t, settling_tone(t, **options), F_REF, 5.0, 100e-9)
    assert not result.settled and result.time is None
    assert words in result.reason


def test_lock_time_of_a_dead_tank_is_none():
    t = grid(150e-9)
    result = lock_time(t, 1e-3 * np.cos(3 * W * t), F_REF, 5.0, 100e-9)
    assert not result.settled and result.time is None
    assert "amplitude" in result.reason


def test_lock_time_bad_input_fails():
    t = grid(150e-9)
    y = settling_tone(t)
    bad = y.copy()
    bad[500] = np.nan
    late = t > 40e-9
    for args in [(t, bad), (t[::-1], y), (t[:-1], y), ([], []), (t[late], y[late])]:
        with pytest.raises(MeasureError):
            lock_time(*args, F_REF, 5.0, 100e-9)
    short = t < 90e-9
    with pytest.raises(MeasureError, match="too short"):
        lock_time(t[short], y[short], F_REF, 5.0, 100e-9)
    for tolerance, hold in [(0.0, 100e-9), (-5.0, 100e-9), (float("nan"), 100e-9), (5.0, 0.0), (5.0, float("inf"))]:
        with pytest.raises(MeasureError):
            lock_time(t, y, F_REF, tolerance, hold)
    with pytest.raises(MeasureError):
        lock_time(t, y, 0.0, 5.0, 100e-9)


# ----------------------------------------------------------------------------
# harmonics, rejection_dbc
# ----------------------------------------------------------------------------

def test_harmonics_and_rejection_of_a_known_sum():
    t = grid(200e-9)
    y = (0.6 * np.cos(3 * W * t + 0.2) + 0.06 * np.cos(W * t - 0.5) + 0.006 * np.cos(2 * W * t + 1.0)
         + 0.03 * np.cos(4 * W * t + 2.0) + 0.01 * np.cos(5 * W * t) + 0.9)
    h = harmonics(t, y, F_REF, 30e-9, 100)
    assert set(h) == {1, 2, 3, 4, 5}
    for k, value in {1: 0.06, 2: 0.006, 3: 0.6, 4: 0.03, 5: 0.01}.items():
        assert h[k] == pytest.approx(value, rel=1e-3)
    r = rejection_dbc(h)
    assert r["hrr1"] == pytest.approx(20.0, abs=0.01)
    assert r["hrr2"] == pytest.approx(40.0, abs=0.01)
    assert r["hrr4"] == pytest.approx(26.02, abs=0.01)
    assert r["worst"] == pytest.approx(20.0, abs=0.01)
    with pytest.raises(MeasureError):
        harmonics(t, y, F_REF, 30e-9, 1000)                # runs past the record


@pytest.mark.parametrize("spurs, worst_key", [
    ({1: 0.06, 2: 0.006, 4: 0.003}, "hrr1"),
    ({1: 0.003, 2: 0.06, 4: 0.006}, "hrr2"),
    ({1: 0.006, 2: 0.003, 4: 0.06}, "hrr4"),
    ({1: 0.003, 2: 0.006, 4: 0.06}, "hrr4"),
    ({1: 0.06, 2: 0.003, 4: 0.006}, "hrr1"),
])
def test_worst_is_the_largest_spur_wherever_it_is(spurs, worst_key):
    r = rejection_dbc({3: 0.6, **spurs})
    assert r[worst_key] == pytest.approx(20.0)
    assert r["worst"] == pytest.approx(20.0)
    assert sorted(r[k] for k in ("hrr1", "hrr2", "hrr4")) == pytest.approx([20.0, 40.0, 46.0206], abs=1e-3)


def test_rejection_edge_cases():
    r = rejection_dbc({1: 0.0, 2: 0.006, 3: 0.6, 4: 0.06})
    assert r["hrr1"] == 200.0 and math.isfinite(r["hrr1"])
    assert r["worst"] == pytest.approx(20.0)
    assert rejection_dbc({1: 0.0, 2: 0.0, 3: 0.6, 4: 0.0})["worst"] == 200.0
    with pytest.raises(MeasureError):
        rejection_dbc({1: 0.06, 2: 0.006, 3: 0.0, 4: 0.03})
    with pytest.raises(MeasureError):
        rejection_dbc({1: 0.06, 3: 0.6, 4: 0.03})
    with pytest.raises(MeasureError):
        rejection_dbc({1: float("nan"), 2: 0.006, 3: 0.6, 4: 0.03})


# ----------------------------------------------------------------------------
# average, frequency, count_rising
# ----------------------------------------------------------------------------

def test_peak_amplitude_is_half_the_swing_over_the_window():
    t = waveforms.grid(100e-9, 5e-12)
    y = 1.8 + np.where(t < 50e-9, 0.1, 0.25) * np.sin(2 * np.pi * 2.1e9 * t)
    assert peak_amplitude(t, y, 5e-9, 45e-9) == pytest.approx(0.1, rel=1e-3)
    assert peak_amplitude(t, y, 55e-9, 95e-9) == pytest.approx(0.25, rel=1e-3)
    with pytest.raises(MeasureError):
        peak_amplitude(t, y, 60e-9, 120e-9)
    y[300] = np.nan
    with pytest.raises(MeasureError):
        peak_amplitude(t, y, 5e-9, 45e-9)


def test_average_integrates_uneven_steps():
    t = 100e-9 * np.linspace(0.0, 1.0, 200) ** 3          # samples crowd near zero
    y = 3.0 + 2e9 * t
    assert average(t, y, 10e-9, 90e-9) == pytest.approx(3.0 + 2e9 * 50e-9, rel=1e-12)
    assert average(t, y, 0.0, 100e-9) == pytest.approx(103.0, rel=1e-12)
    assert abs(np.mean(y) - 103.0) > 20                   # the sample mean is far off
    # a triangle with its corner on a sample: exact for piecewise-linear input
    t2 = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 10e-9])
    y2 = np.abs(t2 - 4e-9) * 1e9
    assert average(t2, y2, 2e-9, 8e-9) == pytest.approx((2 * 2 / 2 + 4 * 4 / 2) / 6, rel=1e-12)
    with pytest.raises(MeasureError):
        average(t2, y2, 2e-9, 12e-9)


def test_frequency_of_a_sine_and_of_dead_signals():
    t = grid(220e-9)
    f = 2442e6
    y = 0.4 * np.sin(2 * math.pi * f * t + 0.3)
    assert frequency(t, y, 20e-9, 220e-9) == pytest.approx(f, abs=0.01e6)
    assert frequency(t, 0.9 + y, 20e-9, 220e-9, level=0.9) == pytest.approx(f, abs=0.01e6)
    assert frequency(t, 0.9 + y, 20e-9, 220e-9) is None          # never crosses zero
    assert frequency(t, np.zeros_like(t), 20e-9, 220e-9) is None
    assert frequency(t, 0.005 * np.sin(2 * math.pi * f * t), 20e-9, 220e-9) is None
    assert frequency(t, y, 20e-9, 25e-9) is None                 # 12 cycles, fewer than 20


def square(t, period, high=1.8, edge=20e-12, delay=0.0):
    """A square wave from 0 to high with linear edges, rising at delay + k*period."""
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rise - fall)


def test_count_rising_of_a_square_wave():
    period = 1 / 152.6e6                                 # 2442 MHz / 16
    t = grid(400e-9, step=5e-12)
    y = square(t, period, delay=0.1 * period)
    # rising edges at (k + 0.1) * period; window from 0 to 53.05 periods holds k = 0..52
    assert count_rising(t, y, 0.9, 0.0, 53.05 * period) == 53
    assert count_rising(t, y, 0.9, 0.7 * period, 40.5 * period) == 40      # starts high: k = 1..40
    # a dip to 0.85 V in each high half stays inside the default band of 0.9 +- 0.09 V: no count;
    # with no hysteresis every dip adds one
    dip = np.abs(np.mod(t - 0.1 * period, period) - 0.3 * period) < 0.02 * period
    dipped = np.where(dip, 0.85, y)
    assert count_rising(t, dipped, 0.9, 0.0, 53.05 * period) == 53
    assert count_rising(t, dipped, 0.9, 0.0, 53.05 * period, hysteresis=0.0) == 106
    assert count_rising(t, y, 2.5, 0.0, 53.05 * period) == 0              # threshold above the swing
    with pytest.raises(MeasureError):
        count_rising(t, y, 0.9, 0.0, 500e-9)
