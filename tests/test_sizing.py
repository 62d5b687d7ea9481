# ----------------------------------------------------------------------------
# test_sizing.py    gm/ID tables and conduction-angle figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from epilot import conduction, gmid, measure, ngspice

F_REF = 814e6


def pair_waveforms(half_angle_deg, sign=1.0, first=0.0):
    time = np.arange(0, 25e-9, 1e-12)
    phase = 2 * np.pi * F_REF * time
    overdrive = sign * (np.cos(phase) - np.cos(np.radians(half_angle_deg)))
    drain = 1e-3 + 0.5e-3 * np.cos(3 * phase) + first * np.cos(phase)
    return time, drain, overdrive


def test_conduction_angle_and_ratio_known_answer():
    angle, ratio, third = conduction.figures(*pair_waveforms(45))
    assert angle == pytest.approx(90, abs=1)
    assert third == pytest.approx(0.5e-3, rel=1e-3)
    assert ratio == pytest.approx(0.5, rel=1e-2)


def test_inverted_gate_conducts_for_the_rest_of_the_period():
    angle, _, _ = conduction.figures(*pair_waveforms(45, sign=-1.0))
    assert angle == pytest.approx(270, abs=1)


def test_first_harmonic_widens_the_swing_but_not_the_third():
    _, ratio, third = conduction.figures(*pair_waveforms(60, first=1e-3))
    assert third == pytest.approx(0.5e-3, rel=1e-3)
    assert ratio < 0.3


def test_record_shorter_than_the_window_fails():
    time, drain, overdrive = pair_waveforms(45)
    keep = time < 10e-9
    with pytest.raises(measure.MeasureError):
        conduction.figures(time[keep], drain[keep], overdrive[keep])


def synthetic_sweep(rows=181):
    vgs = np.linspace(0, 1.8, rows)
    current = 1e-6 * np.exp(vgs)
    gm = 5.0 * current
    return np.column_stack([vgs, gm, gm / 40, 2e-15 * np.ones(rows), current])


def test_table_known_answer():
    rows = gmid.table(synthetic_sweep())
    assert rows[:, 2] == pytest.approx(5.0)
    assert rows[:, 3] == pytest.approx(40.0)
    assert rows[-1, 1] == pytest.approx(1e-6 * np.exp(1.8) / gmid.WIDTH)
    assert rows[-1, 5] == pytest.approx(2e-15 / gmid.WIDTH * 1e15)


@pytest.mark.parametrize("broken", ["nan", "short", "columns"])
def test_table_refuses_a_broken_sweep(broken):
    data = synthetic_sweep()
    if broken == "nan":
        data[50, 1] = np.nan
    elif broken == "short":
        data = data[:20]
    else:
        data = data[:, :4]
    with pytest.raises(ngspice.SimulationError):
        gmid.table(data)


def test_interpolation_takes_the_strong_inversion_side_and_skips_the_leakage_peak():
    vgs = np.linspace(0, 1.8, 181)
    gm_id = np.where(vgs < 0.3, 20 + 100 * vgs, 30 - 20 * (vgs - 0.3))
    gm_id[vgs < 0.15] = 50.0
    rows = np.column_stack([vgs, 2 * vgs, gm_id, np.ones_like(vgs), np.ones_like(vgs), np.ones_like(vgs)])
    found = gmid.at_gm_id(rows, 10.0)
    assert found[0] == pytest.approx(1.3, abs=1e-6)
    assert found[1] == pytest.approx(2.6, abs=1e-6)
    assert gmid.at_gm_id(rows, 20.0)[0] == pytest.approx(0.8, abs=1e-6)


def test_target_above_the_peak_gives_none():
    vgs = np.linspace(0, 1.8, 181)
    gm_id = np.where(vgs < 0.15, 50.0, 25 - 10 * vgs)
    rows = np.column_stack([vgs, vgs, gm_id, vgs, vgs, vgs])
    assert gmid.at_gm_id(rows, 30.0) is None
    assert gmid.at_gm_id(rows, 15.0)[0] == pytest.approx(1.0, abs=1e-6)
