# ----------------------------------------------------------------------------
# test_model_bench.py    Block results read by the model bench
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from epilot import model, model_bench

CASES = Path(__file__).parent / "cases"


@pytest.fixture(autouse=True)
def synthetic_pull(monkeypatch):
    """The synthetic parts below are centred for a tester's pull of -26 MHz."""
    monkeypatch.setattr(model_bench, "PULL", -26e6)


def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_a_sweep(tmp_path):
    path = write(tmp_path / "dc.txt", " v-sweep i_port\n -1 2e-3\n 0 0\n 1 -2e-3\n")
    volts, data = model_bench.table(path, ("i_port",))
    assert list(volts) == [-1, 0, 1]
    assert list(data["i_port"]) == [2e-3, 0, -2e-3]


@pytest.mark.parametrize("text", [
    "",
    " frequency z_re\n 1e9 1\n 2e9 2\n 3e9 3\n",
    " frequency z_re z_im\n 1e9 1 2\n 2e9 x 2\n 3e9 3 4\n",
    " frequency z_re z_im\n 1e9 1 2\n 2e9 2\n 3e9 3 4\n",
    " frequency z_re z_im\n 1e9 1 2\n 2e9 nan 2\n 3e9 3 4\n",
])
def test_garbled_block_result_fails(tmp_path, text):
    path = write(tmp_path / "ac.txt", text)
    with pytest.raises(model_bench.BenchError):
        model_bench.table(path, ("z_re", "z_im"))


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.table(tmp_path / "absent.txt", ("z_re", "z_im"))


def test_printed_value():
    assert model_bench.printed("tank_noise_3 = 2.5e-09\n", "tank_noise_3") == 2.5e-9
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("tank_noise_3 = nope\n", "tank_noise_3")
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("other = 1\n", "tank_noise_3")
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("pair_noise_4 = nan\n", "pair_noise_4")


def test_settled_level_is_the_mean_of_the_last_two_periods():
    period = 1.2e-9
    stamps = np.linspace(0, 80e-9, 8001)
    ramp = 0.9 - 0.4 * (1 - np.exp(-stamps / 10e-9)) + 0.02 * np.sin(2 * np.pi * stamps / period)
    level = model_bench.settled_level(stamps, ramp, 80e-9, period)
    assert level == pytest.approx(0.5, abs=2e-3)
    early = model_bench.settled_level(stamps[:2001], ramp[:2001], 20e-9, period)
    assert early == pytest.approx(0.9 - 0.4 * (1 - math.exp(-1.94)), abs=5e-3)


def test_settled_level_of_a_short_record_fails():
    stamps = np.linspace(0, 50e-9, 501)
    with pytest.raises(model_bench.BenchError):
        model_bench.settled_level(stamps, np.ones_like(stamps), 80e-9, 1.2e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.settled_level(stamps[:3], np.ones(3), 50e-9, 1.2e-9)


# ----------------------------------------------------------------------------
# The equations on block results with known answers
# ----------------------------------------------------------------------------

R, L = 700.0, 5e-9
FREQS = np.linspace(1.6e9, 3.4e9, 721)


def capacitance(code):
    # 2530 MHz at code 0 down by about 20 MHz a code
    return 1 / ((2 * math.pi * 2530e6) ** 2 * L) * (1 + 0.0165 * code)


def blocks(delta_y, i3=0.25e-3):
    tanks = {}
    for code in range(16):
        w = 2 * np.pi * FREQS
        z = 1 / (1 / R + 1j * w * capacitance(code) + 1 / (1j * w * L))
        tanks[code] = model.tank(FREQS, z)
    volts = np.linspace(-1.6, 1.6, 321)
    oscillator = (volts, -1e-3 * np.tanh(volts / 0.2))
    pair = (volts, 1e-3 * volts ** 3)

    def free_run(amplitude):
        return 1 / R + 0j, 0j

    def injected(amplitude, admittance_off):
        return {"i3": i3, "delta_y": delta_y, "vi": 1.2, "amplitude": amplitude}

    return tanks, oscillator, pair, free_run, injected


def test_evaluate_known_range_and_pull():
    delta_b = 2 * math.pi * 2442e6 * 10e-15
    tanks, oscillator, pair, free_run, injected = blocks(complex(0.4e-3, delta_b))
    figures = model_bench.evaluate(tanks, None, oscillator, None, pair, None, free_run, injected)
    code = figures["code"]
    f_r, h0, q = tanks[code]
    assert figures["f_free_mhz"] == pytest.approx(f_r / 1e6)

    h0_on = 1 / (1 / h0 + 0.4e-3)
    q_on = q * h0_on / h0
    v_o = model.amplitude_from_gm(*oscillator, h0_on)
    k = 0.25e-3 * h0_on / v_o
    assert figures["rho"] == pytest.approx(k, rel=1e-6)
    assert figures["lock_range_mhz"] == pytest.approx(f_r / q_on * k / math.sqrt(1 - k * k) / 1e6, rel=1e-6)

    # 10 fF pulls the tank down by half its share of the tank capacitance
    expected_pull = f_r * 10e-15 / (2 * capacitance(code)) * (f_r / 2442e6)
    assert figures["pull_mhz"] == pytest.approx(expected_pull / 1e6, rel=0.02)
    centre = (figures["f_low_mhz"] + figures["f_high_mhz"]) / 2
    assert centre == pytest.approx(figures["f_free_mhz"] - figures["pull_mhz"], rel=1e-9)


def test_evaluate_code_is_the_testers():
    tanks, oscillator, pair, free_run, injected = blocks(0j)
    figures = model_bench.evaluate(tanks, None, oscillator, None, pair, None, free_run, injected)
    resonances = {code: tanks[code][0] for code in tanks}
    best = min(resonances, key=lambda code: abs(resonances[code] - (model_bench.CENTRE + model_bench.PULL)))
    assert figures["code"] == best


def test_evaluate_picks_the_code_and_pull_from_the_tanks_with_the_reference_off():
    delta_b = 2 * math.pi * 2442e6 * 10e-15
    tanks, oscillator, pair, free_run, injected = blocks(complex(0.4e-3, delta_b))
    driven = model_bench.evaluate(tanks, None, oscillator, None, pair, None, free_run, injected)

    # The same tanks 30 MHz lower with the reference off: two codes lower, pull 30 MHz less
    shifted = {code: (f_r - 30e6, h0, q) for code, (f_r, h0, q) in tanks.items()}
    figures = model_bench.evaluate(tanks, None, oscillator, None, pair, None, free_run, injected,
                                   free_tanks=shifted)
    assert figures["code"] < driven["code"]
    code = figures["code"]
    assert figures["f_free_mhz"] == pytest.approx(tanks[code][0] / 1e6 - 30, rel=1e-9)
    centre = (figures["f_low_mhz"] + figures["f_high_mhz"]) / 2
    assert centre == pytest.approx(tanks[code][0] / 1e6 - figures["pull_mhz"] - 30, rel=1e-9)
    expected_pull = tanks[code][0] * 10e-15 / (2 * capacitance(code)) * (tanks[code][0] / 2442e6)
    assert figures["pull_mhz"] == pytest.approx(expected_pull / 1e6 - 30, rel=0.05)


def test_evaluate_an_edge_out_of_range_does_not_lock():
    tanks, oscillator, pair, free_run, injected = blocks(complex(0, -2 * math.pi * 2442e6 * 5e-15))
    figures = model_bench.evaluate(tanks, None, oscillator, None, pair, None, free_run, injected)
    assert figures["f_low_mhz"] < 2400 < figures["f_high_mhz"] < 2484
    assert figures["locks_both"] == 0


def noisy_blocks(delta_b):
    tanks, oscillator, pair, free_run, injected = blocks(complex(0.4e-3, delta_b), i3=0.45e-3)
    tank_noise = {code: 4 * model.K_BOLTZMANN * 300 / R for code in tanks}
    flat = np.full(len(model_bench.NOISE_GRID), 1e-23)
    return tanks, tank_noise, oscillator, flat, pair, flat, free_run, injected


# About -20.6 fF of pull centres the synthetic part's range on 2442 MHz
@pytest.mark.parametrize("delta_b, worse", [(-2 * math.pi * 2442e6 * 16.6e-15, "pn_2484_dbc"),
                                            (-2 * math.pi * 2442e6 * 24.6e-15, "pn_2400_dbc")])
def test_phase_noise_takes_the_worse_edge_in_either_order(delta_b, worse):
    figures = model_bench.evaluate(*noisy_blocks(delta_b))
    assert figures["locks_both"] == 1
    other = "pn_2400_dbc" if worse == "pn_2484_dbc" else "pn_2484_dbc"
    assert figures[worse] > figures[other]
    assert figures["pn_1mhz_dbc"] == figures[worse]


def test_penalty_of_the_bench_is_near_9_54_db():
    figures = model_bench.evaluate(*noisy_blocks(-2 * math.pi * 2442e6 * 20.6e-15))
    assert figures["locks_both"] == 1
    assert figures["penalty_db"] == pytest.approx(9.54, abs=0.2)
    assert figures["pn_1mhz_dbc"] >= -140 + 9.54 - 0.01


# ----------------------------------------------------------------------------
# Mismatch seeds skipped under CI
# ----------------------------------------------------------------------------

@pytest.fixture
def bare_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


def test_a_skipped_seed_prints_no_figure(bare_environment, capsys):
    bare_environment.setenv("SIGNOFF_SEED", "17")
    assert model_bench.main(["--seeds", "skip"]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("# seed 17 not simulated")
    assert not re.search(r"(?m)^\w+ = ", printed)


@pytest.mark.parametrize("seed, seeds", [("", "skip"), ("17", "run"), (None, "skip")])
def test_a_nominal_run_or_a_wanted_seed_is_simulated(bare_environment, capsys, seed, seeds):
    if seed is not None:
        bare_environment.setenv("SIGNOFF_SEED", seed)
    assert model_bench.main(["--seeds", seeds]) == 1
    assert "not set: run the bench through signoff sim" in capsys.readouterr().err


def test_an_unknown_seed_setting_fails(bare_environment):
    bare_environment.setenv("SIGNOFF_SEED", "17")
    with pytest.raises(SystemExit):
        model_bench.main(["--seeds", "maybe"])
