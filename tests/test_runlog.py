import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import runlog  # noqa: E402


def write(folder, text, name="run.log"):
    path = folder / name
    path.write_text(text)
    return path


# FIGURES
def test_figures_in_printed_order(tmp_path):
    path = write(tmp_path, "Circuit: x\ngmr_dev_pct = 1.5\nother = 3\ngmr_dev_pct = -2.25\nrf_mohm=2.15\n")
    found = runlog.read_figures(path, ["gmr_dev_pct", "rf_mohm"])
    assert found == {"gmr_dev_pct": [1.5, -2.25], "rf_mohm": [2.15]}


def test_figures_refuse_missing_garbled_and_nan(tmp_path):
    cases = ["gmr_dev_pct = 1.5\n", "gmr_dev_pct = 1.5\nrf_mohm = 2.1.5\n", "gmr_dev_pct = nan\nrf_mohm = 2\n"]
    for text in cases:
        with pytest.raises(runlog.RunLogError):
            runlog.read_figures(write(tmp_path, text), ["gmr_dev_pct", "rf_mohm"])
    with pytest.raises(runlog.RunLogError):
        runlog.read_figures(tmp_path / "absent.log", ["gmr_dev_pct"])


def test_once_refuses_a_repeat(tmp_path):
    assert runlog.read_once(write(tmp_path, "delta_pct = 0.2\ngmr_dev_pct = -1\n"),
                            ["delta_pct", "gmr_dev_pct"]) == {"delta_pct": 0.2, "gmr_dev_pct": -1.0}
    with pytest.raises(runlog.RunLogError, match="printed 2 times"):
        runlog.read_once(write(tmp_path, "delta_pct = 0.2\ndelta_pct = 0.3\n"), ["delta_pct"])


# RUN POINT
def test_run_point_keeps_supply_and_temperature_apart(tmp_path):
    path = write(tmp_path, "* run at fs, 1.62 V, -20 C\n.param vdd=1.62\n", "run.sp")
    assert runlog.read_run_point(path) == ("fs", 1.62, -20.0)
    path = write(tmp_path, "* run at tt_sample_3, 1.98 V, 85.0 C\n", "run.sp")
    assert runlog.read_run_point(path) == ("tt_sample_3", 1.98, 85.0)


def test_run_point_refuses_garbled_and_missing(tmp_path):
    for title in ("* run at ss, 1.98, -20 C\n", "Main figures\n", ""):
        with pytest.raises(runlog.RunLogError):
            runlog.read_run_point(write(tmp_path, title, "run.sp"))
    with pytest.raises(runlog.RunLogError):
        runlog.read_run_point(tmp_path / "absent.sp")
