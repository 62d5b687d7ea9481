# ----------------------------------------------------------------------------
# test_held_code.py    Codes read back from the lock runs
# ----------------------------------------------------------------------------

import pytest

from epilot import held_code


def lock_run(folder, name, text):
    run = folder / "spec" / "lock" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_figures_read_names_and_numbers():
    found = held_code.figures("# code 7 chosen\ncode = 7\nf_free_mhz = 2410.5\nlocked_2400 = 1\n")
    assert found == {"code": 7.0, "f_free_mhz": 2410.5, "locked_2400": 1.0}


@pytest.mark.parametrize("text", ["code = seven\n", "code = 7\ncode = 8\n"])
def test_garbled_figures_fail(text):
    with pytest.raises(held_code.HeldCodeError):
        held_code.figures(text)


def test_codes_of_each_corner(tmp_path):
    lock_run(tmp_path, "ff_hot_vdd_1.8_temp_27", "code = 12\n")
    lock_run(tmp_path, "tt_vdd_1.8_temp_27", "code = 7\n")
    lock_run(tmp_path, "ss_cold_vdd_1.8_temp_27", "code = 3\n")
    assert held_code.tester_codes(tmp_path) == {"tt": 7, "ss_cold": 3, "ff_hot": 12}


def test_a_corner_without_its_code_fails(tmp_path):
    lock_run(tmp_path, "tt_vdd_1.8_temp_27", "code = 7\n")
    lock_run(tmp_path, "ss_cold_vdd_1.8_temp_27", "error: lock bench failed\n")
    lock_run(tmp_path, "ff_hot_vdd_1.8_temp_27", "code = 12\n")
    with pytest.raises(held_code.HeldCodeError):
        held_code.tester_codes(tmp_path)


def test_a_missing_corner_fails(tmp_path):
    lock_run(tmp_path, "tt_vdd_1.8_temp_27", "code = 7\n")
    lock_run(tmp_path, "ss_cold_vdd_1.8_temp_27", "code = 3\n")
    with pytest.raises(held_code.HeldCodeError):
        held_code.tester_codes(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(held_code.HeldCodeError):
        held_code.tester_codes(tmp_path / "absent")
