# ----------------------------------------------------------------------------
# test_model.py    Known answers of the tripler model
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from epilot import model


# ----------------------------------------------------------------------------
# Locking range, (6) with x = 4 I3 H0
# ----------------------------------------------------------------------------

def test_range_exact_form_with_current_mapping():
    # x = 4 * 0.4 mA * 900 ohm = 1.44 V against 4 Vo = 2.4 V: K = 0.6
    half = model.half_range(2442e6, 10, 0.4e-3, 900, 0.6)
    assert half == pytest.approx(2442e6 / 20 * 0.6 / 0.8, rel=1e-9)
    assert 2 * half / 1e6 == pytest.approx(183.15, abs=0.01)


def test_range_is_not_the_weak_injection_limit_or_a_quarter_of_x():
    half = model.half_range(2442e6, 10, 0.4e-3, 900, 0.6)
    assert half > 1.2 * 2442e6 / 20 * 0.6
    # x = I3 H0 would give K = 0.15 and a range near 37 MHz
    assert half > 4 * model.half_range(2442e6, 10, 0.1e-3, 900, 0.6)


def test_range_fails_where_x_reaches_4_vo():
    with pytest.raises(model.ModelError):
        model.half_range(2442e6, 10, 0.7e-3, 900, 0.6)


def test_injection_ratio():
    assert model.injection_ratio(0.4e-3, 900, 0.6) == pytest.approx(0.6)


# ----------------------------------------------------------------------------
# Corner, (10) and (11)
# ----------------------------------------------------------------------------

def test_corner_frequency():
    assert model.corner_frequency(2442e6, 10, 1.0) == pytest.approx(2442e6 / 40)
    assert model.corner_frequency(2442e6, 10, 0.5) == pytest.approx(2442e6 / 20 / 3)


def test_edge_corner_falls_by_cos_phi_and_ends_at_the_edge():
    assert model.edge_corner(60e6, 2442e6, 2442e6, 100e6) == pytest.approx(60e6)
    assert model.edge_corner(60e6, 2502e6, 2442e6, 100e6) == pytest.approx(60e6 * 0.8)
    assert model.edge_corner(60e6, 2382e6, 2442e6, 100e6) == pytest.approx(60e6 * 0.8)
    assert model.edge_corner(60e6, 2543e6, 2442e6, 100e6) is None


# ----------------------------------------------------------------------------
# Phase noise, (9)
# ----------------------------------------------------------------------------

def test_close_in_penalty_is_9_54_db():
    s_inj = 1e-14
    s_out = model.output_phase_noise(1e3, 60e6, s_inj, 0.0, 1e-8)
    assert model.decibels(s_out / s_inj) == pytest.approx(20 * math.log10(3), abs=0.005)
    assert model.PENALTY_DB == pytest.approx(9.542, abs=0.001)


def test_far_out_noise_is_the_free_run():
    s_out = model.output_phase_noise(600e6, 6e6, 1e-14, 0.0, 1e-12)
    assert s_out == pytest.approx(1e-12 * 1e4 / (1 + 1e4) + 9e-14 / (1 + 1e4))


def test_free_running_leeson_form():
    # 4kT/R of a 1 kohm tank, Q 10 at 2.44 GHz, 1 V peak, 1 MHz: 2kT/Ps (f/2Q df)^2
    density = 4 * model.K_BOLTZMANN * 300 / 1e3
    value = model.free_running(1e6, density, 2.44e9, 10, 1e3, 1.0)
    power = 1.0 ** 2 / 2 / 1e3
    expected = 2 * model.K_BOLTZMANN * 300 / power * (2.44e9 / 20 / 1e6) ** 2
    assert value == pytest.approx(expected, rel=1e-9)


def test_additive_noise_is_half_phase():
    assert model.additive_phase_noise(2e-20, 1e-3) == pytest.approx(2e-14)


# ----------------------------------------------------------------------------
# Tank, pull and load
# ----------------------------------------------------------------------------

def parallel_tank(r, l, c, freqs):
    w = 2 * np.pi * freqs
    return 1 / (1 / r + 1j * w * c + 1 / (1j * w * l))


def test_tank_known_rlc():
    r, l, c = 900.0, 5e-9, 0.85e-12
    freqs = np.linspace(1.6e9, 3.4e9, 721)
    f_r, h0, q = model.tank(freqs, parallel_tank(r, l, c, freqs))
    f0 = 1 / (2 * math.pi * math.sqrt(l * c))
    assert f_r == pytest.approx(f0, rel=1e-4)
    assert h0 == pytest.approx(r, rel=1e-3)
    assert q == pytest.approx(r * 2 * math.pi * f0 * c, rel=0.02)


def test_pull_of_a_known_capacitance():
    # 20 fF on 0.85 pF lowers the frequency by 1.18 %
    r, l, c = 900.0, 5e-9, 0.85e-12
    f0 = 1 / (2 * math.pi * math.sqrt(l * c))
    q = r * 2 * math.pi * f0 * c
    delta_b = 2 * math.pi * f0 * 20e-15
    assert model.pull(f0, q, r, delta_b) == pytest.approx(f0 * 10e-15 / 0.85e-12, rel=1e-6)
    assert model.detuning(f0, q, r, delta_b) < 0
    assert model.pull(f0, q, r, -delta_b) < 0


def test_loaded_tank():
    h0, q = model.loaded(1000, 10, 1e-3)
    assert h0 == pytest.approx(500)
    assert q == pytest.approx(5)
    with pytest.raises(model.ModelError):
        model.loaded(1000, 10, -2e-3)


# ----------------------------------------------------------------------------
# Static curves
# ----------------------------------------------------------------------------

def test_harmonics_of_a_cubic():
    volts = np.linspace(-2, 2, 401)
    amps = 1e-3 * volts ** 3
    assert model.harmonic(volts, amps, 1.0, 3) == pytest.approx(1e-3 / 4, rel=1e-3)
    assert model.harmonic(volts, amps, 1.0, 1) == pytest.approx(3e-3 / 4, rel=1e-3)
    assert model.a3_coefficient(1e-3 / 4, 1.0) == pytest.approx(1e-3)


def test_gm_amplitude_of_a_limiting_pair():
    # A pair that returns -I0 tanh(v/V1): Gm(V) falls from I0/V1 towards 4 I0/(pi V)
    volts = np.linspace(-2, 2, 801)
    amps = -1e-3 * np.tanh(volts / 0.2)
    v_o = model.amplitude_from_gm(volts, amps, 1000)
    assert model.large_signal_gm(volts, amps, v_o) * 1000 == pytest.approx(1.0, rel=1e-6)
    assert v_o == pytest.approx(4 * 1e-3 * 1000 / math.pi, rel=0.05)
    with pytest.raises(model.ModelError):
        model.amplitude_from_gm(volts, amps, 100)


def test_cycle_average_of_a_flat_and_a_linear_density():
    volts = np.linspace(-1, 1, 21)
    assert model.cycle_average(volts, np.full(21, 2e-22), 0.8) == pytest.approx(2e-22)
    assert model.cycle_average(volts, 1e-22 * (1 + volts), 0.8) == pytest.approx(1e-22, rel=1e-3)


@pytest.mark.parametrize("volts, amps", [
    (np.linspace(-1, 1, 5), np.array([0, 1, np.nan, 1, 0])),
    (np.array([-1, 0, 0, 1.0]), np.zeros(4)),
    (np.linspace(-1, 1, 5), np.zeros(4)),
])
def test_garbled_curve_fails(volts, amps):
    with pytest.raises(model.ModelError):
        model.harmonic(volts, amps, 0.5, 3)


def test_amplitude_outside_the_sweep_fails():
    with pytest.raises(model.ModelError):
        model.harmonic(np.linspace(-1, 1, 11), np.zeros(11), 1.5, 3)
