# ----------------------------------------------------------------------------
# test_plots.py    Reading recorded runs for the datasheet's curves
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from epilot import measure, plots, powerdown_bench


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# code 3 chosen\nf_code0_mhz = 2590.5\nf_code1_mhz = 2571\ncpu_s = 12\n")
    assert plots.figures(log) == {"f_code0_mhz": 2590.5, "f_code1_mhz": 2571.0, "cpu_s": 12.0}


def test_garbled_or_missing_log_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("f_code0_mhz = fast\n")
    with pytest.raises(plots.PlotError):
        plots.figures(log)
    with pytest.raises(plots.PlotError):
        plots.figures(tmp_path / "absent.log")


def test_bank_needs_every_code(tmp_path):
    for corner in plots.CORNERS:
        folder = tmp_path / "spec/bank" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"f_code{code}_mhz = {2600 - 20 * code}\n" for code in range(15)))
    with pytest.raises(plots.PlotError):
        plots.bank(tmp_path, tmp_path / "bank.png")


def test_power_without_runs_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.power(tmp_path, tmp_path / "power.png")


def edge_runs(root, bench, corner, rows):
    for dbm, low, high in rows:
        folder = root / "spec" / bench / f"{corner}_ref_dbm_{dbm:.1f}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"f_low_mhz = {low}\nf_high_mhz = {high}\n")


def test_edges_sorted_by_power(tmp_path):
    edge_runs(tmp_path, "range", "tt", [(3, 2300, 2600), (-3, 2380, 2520), (0, 2340, 2570)])
    edge_runs(tmp_path, "range", "ss_cold", [(0, 1, 2)])
    points = plots.edges(tmp_path / "spec/range", "tt")
    assert points == [(-3.0, 2380.0, 2520.0), (0.0, 2340.0, 2570.0), (3.0, 2300.0, 2600.0)]


def test_edges_without_both_edges_fail(tmp_path):
    folder = tmp_path / "spec/range/tt_ref_dbm_0.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("f_low_mhz = 2340\n")
    with pytest.raises(plots.PlotError):
        plots.edges(tmp_path / "spec/range", "tt")


def test_agreement_of_model_and_transistors():
    transistors = [(-3.0, 2380.0, 2520.0), (0.0, 2340.0, 2570.0)]
    model = [(-3.0, 2390.0, 2502.0), (0.0, 2350.0, 2534.0), (3.0, 2300.0, 2600.0)]
    rows = plots.agreement(transistors, model)
    assert [row[0] for row in rows] == [-3.0, 0.0]
    assert rows[0][1:3] == (140.0, 112.0)
    assert rows[0][3] == pytest.approx(-20.0)
    assert rows[1][3] == pytest.approx(-20.0)


def test_power_with_a_missing_model_corner_fails(tmp_path):
    for corner in plots.CORNERS:
        edge_runs(tmp_path / "range", "range", corner, [(0, 2340, 2570)])
    edge_runs(tmp_path / "model", "model", "tt", [(0, 2350, 2534)])
    with pytest.raises(plots.PlotError):
        plots.power(tmp_path / "range", tmp_path / "power.png", tmp_path / "model")


def wake_run(folder, lon="{:.6e}"):
    """A wake-up run that locks 30 ns after pd falls, written as the bench's wave.txt."""
    f_ref, fall = powerdown_bench.F_REF, powerdown_bench.PD_FALL
    time = np.arange(0, fall + 160e-9, 5e-12)
    running = np.clip(time - fall - 20e-9, 0, None)
    lo = 0.8 * (running > 0) * np.cos(6 * np.pi * f_ref * time + 0.4 + np.radians(60) * np.exp(-running / 5e-9))
    rows = np.column_stack([time, 1.4 + lo / 2, 1.4 - lo / 2, np.full(len(time), -6e-3), 1.8 * (time < fall)])
    folder.mkdir(parents=True)
    lines = [" time v(lop) v(lon) i(vdd) v(pd)"]
    lines += [" ".join(["{:.6e}", "{:.6e}", lon, "{:.6e}", "{:.6e}"]).format(*row) for row in rows]
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")


def test_wake_draws_the_last_wake_up_run(tmp_path):
    wake_run(tmp_path / "03_wake", lon="x{:.3e}")
    wake_run(tmp_path / "04_wake")
    plots.wake(tmp_path, tmp_path / "wake.png")
    assert (tmp_path / "wake.png").stat().st_size > 10000


def test_wake_without_a_run_or_with_a_garbled_one_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.wake(tmp_path, tmp_path / "wake.png")
    wake_run(tmp_path / "03_wake", lon="x{:.3e}")
    with pytest.raises(measure.MeasureError):
        plots.wake(tmp_path, tmp_path / "wake.png")
    assert plots.main(["wake", str(tmp_path), str(tmp_path / "wake.png")]) == 1
    assert not (tmp_path / "wake.png").exists()
