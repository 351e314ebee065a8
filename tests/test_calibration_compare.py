import os

import pytest

import calibration_compare
import simulate

FIGURES = {"trim_code": 21, "f0_khz": 10.0321, "settle_ms": 2.71, "gain_db": 0.021, "idd_ua": 8.99}


def write_run(folder, name, figures, wall=600.0):
    run = os.path.join(str(folder), name, "spec", "calibration", "tt")
    os.makedirs(run)
    with open(os.path.join(run, "command.log"), "w") as handle:
        handle.write("".join("%s = %s\n" % item for item in figures.items()))
    for file_name, stamp in [("calibration_tran.sp", 1000.0), ("calibration_tran.txt", 1000.0 + wall)]:
        path = os.path.join(run, file_name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))
    return os.path.join(str(folder), name)


def test_equal_runs_agree_and_a_moved_figure_differs(tmp_path):
    deck = calibration_compare.run_figures(write_run(tmp_path, "deck", FIGURES, 500))
    assert deck["wall_s"] == pytest.approx(500)
    same = calibration_compare.compare(deck, dict(deck))
    assert all(row[5] for row in same)
    for name, step in [("trim_code", 1), ("f0_khz", 0.01), ("settle_ms", 0.05), ("gain_db", -0.05), ("idd_ua", 0.05)]:
        moved = dict(deck, **{name: deck[name] + step})
        verdicts = {row[0]: row[5] for row in calibration_compare.compare(deck, moved)}
        assert not verdicts[name]
        assert all(verdicts[other] for other in verdicts if other != name)


def test_difference_is_deck_minus_configuration(tmp_path):
    deck = dict(FIGURES, wall_s=1)
    configuration = dict(FIGURES, gain_db=0.031, wall_s=2)
    rows = {row[0]: row for row in calibration_compare.compare(deck, configuration)}
    assert rows["gain_db"][4] == pytest.approx(-0.010)


def test_a_run_without_a_figure_or_a_time_fails(tmp_path):
    short = dict(FIGURES)
    del short["gain_db"]
    with pytest.raises(simulate.SimulationError):
        calibration_compare.run_figures(write_run(tmp_path, "short", short))
    folder = write_run(tmp_path, "untimed", FIGURES)
    os.remove(os.path.join(folder, "spec", "calibration", "tt", "calibration_tran.txt"))
    with pytest.raises(OSError):
        calibration_compare.run_figures(folder)
    with pytest.raises(simulate.SimulationError):
        calibration_compare.run_figures(os.path.join(str(tmp_path), "missing"))
