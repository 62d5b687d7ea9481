# ----------------------------------------------------------------------------
# test_ref_rating.py    Highest reference power within the ratings
# ----------------------------------------------------------------------------

import pytest

from epilot import ref_rating

LIMITS = {"vstress_v": 1.98, "vstress5_v": 5.5}
CONFIG = """
[[spec]]
name   = "vstress"
figure = "lock.vstress_v"
max    = 1.98

[[spec]]
name   = "vstress5"
figure = "lock.vstress5_v"
max    = 5.5

[[spec]]
name   = "hrr"
figure = "lock.hrr_worst_dbc"
min    = 20
"""


def lock_run(folder, name, thin=1.9, thick=3.0, text=None):
    run = folder / "spec" / "lock" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text(text if text is not None
                                     else f"# a comment\nvstress_v = {thin}\nvstress5_v = {thick}\ncpu_s = 190\n")


def powers(folder, **overs):
    """Runs at three corners and -6, +4, +5 and +6 dBm; overs maps 'corner_dbm' to (thin, thick)."""
    for dbm in (-6.0, 4.0, 5.0, 6.0):
        for corner in ref_rating.CORNERS:
            key = f"{corner}_{dbm:g}".replace("-", "m")
            lock_run(folder, f"{corner}_ref_dbm_{dbm}", *overs.get(key, (1.9, 3.0)))


def test_ratings_come_from_the_sign_off_rows(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    assert ref_rating.ratings(path) == LIMITS


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = 'vstress'\nfigure = 'lock.vstress_v'\nmax = 1.98\n",
                                  CONFIG.replace("max    = 5.5", "min    = 5.5"), "[[spec]\n"])
def test_ratings_without_both_rows_fail(tmp_path, text):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(ref_rating.RatingError):
        ref_rating.ratings(path)


def test_the_highest_power_below_the_first_over(tmp_path):
    powers(tmp_path, ff_hot_6=(1.9983, 3.5), tt_5=(1.95, 5.6))
    highest, overs = ref_rating.highest_power(ref_rating.stresses([tmp_path]), LIMITS)
    assert highest == 4.0
    assert overs[-6.0] is None and overs[4.0] is None
    assert overs[5.0] == (pytest.approx(0.1), "tt", "vstress5_v")
    assert overs[6.0] == (pytest.approx(0.0183), "ff_hot", "vstress_v")


@pytest.mark.parametrize("overs, worst", [
    ({"tt_6": (1.99, 3.0), "ff_hot_6": (2.05, 3.0)}, ("ff_hot", "vstress_v")),
    ({"tt_6": (2.05, 3.0), "ff_hot_6": (1.99, 3.0)}, ("tt", "vstress_v")),
    ({"ss_cold_6": (1.99, 5.6), "ff_hot_6": (2.0, 3.0)}, ("ss_cold", "vstress5_v")),
])
def test_the_worst_over_is_named_in_either_order(tmp_path, overs, worst):
    powers(tmp_path, **overs)
    highest, found = ref_rating.highest_power(ref_rating.stresses([tmp_path]), LIMITS)
    assert highest == 5.0
    assert found[6.0][1:] == worst


def test_a_limit_met_exactly_is_kept_and_a_low_failure_stops_the_search(tmp_path):
    powers(tmp_path / "exact", ff_hot_6=(1.98, 5.5))
    assert ref_rating.highest_power(ref_rating.stresses([tmp_path / "exact"]), LIMITS)[0] == 6.0
    # a power that fails below one that passes ends the search there
    powers(tmp_path / "gap", ff_hot_4=(1.99, 3.0))
    assert ref_rating.highest_power(ref_rating.stresses([tmp_path / "gap"]), LIMITS)[0] == -6.0
    powers(tmp_path / "low", ss_cold_m6=(2.1, 3.0))
    assert ref_rating.highest_power(ref_rating.stresses([tmp_path / "low"]), LIMITS)[0] is None


def test_runs_from_two_folders_add_up(tmp_path):
    for corner in ref_rating.CORNERS:
        lock_run(tmp_path / "edges", f"{corner}_ref_dbm_6.0", 2.0)
        lock_run(tmp_path / "edges", f"{corner}_ref_dbm_-6.0")
        lock_run(tmp_path / "search", f"{corner}_ref_dbm_5.0")
    table = ref_rating.stresses([tmp_path / "edges", tmp_path / "search"])
    assert sorted(table) == [-6.0, 5.0, 6.0]
    assert ref_rating.highest_power(table, LIMITS)[0] == 5.0


@pytest.mark.parametrize("runs", [
    [("tt_ref_dbm_6.0", None), ("ss_cold_ref_dbm_6.0", None)],                                 # ff_hot missing
    [("tt_ref_dbm_6.0", None), ("ss_cold_ref_dbm_6.0", None), ("ff_hot_ref_dbm_6.0", "error: failed\n")],
    [("tt_ref_dbm_6.0", None), ("ss_cold_ref_dbm_6.0", None), ("ff_hot_ref_dbm_6.0", "vstress_v = 1.9.8\n")],
    [("tt_ref_dbm_6.0", None), ("ss_cold_ref_dbm_6.0", None), ("ff_cold_ref_dbm_6.0", None)],
    [("tt", None)],
    [],
])
def test_missing_or_garbled_runs_fail(tmp_path, runs):
    for name, text in runs:
        lock_run(tmp_path, name, text=text)
    with pytest.raises((ref_rating.RatingError, ref_rating.held_code.HeldCodeError)):
        ref_rating.stresses([tmp_path])


def test_main_prints_the_highest_power(tmp_path, capsys):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    powers(tmp_path / "runs", ff_hot_5=(1.9983, 3.0), ff_hot_6=(1.999, 3.0))
    assert ref_rating.main([str(tmp_path / "runs"), "--config", str(path)]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "ref_max_dbm = 4"
    assert "+5 dBm: vstress_v 1.9983 at ff_hot" in out
    powers(tmp_path / "over", ss_cold_m6=(2.1, 3.0))
    assert ref_rating.main([str(tmp_path / "over"), "--config", str(path)]) == 1
