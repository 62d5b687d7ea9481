# ----------------------------------------------------------------------------
# test_plots.py    Reading recorded runs for the datasheet's curves
# ----------------------------------------------------------------------------

import pytest

from epilot import plots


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
