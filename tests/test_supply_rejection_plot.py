import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import supply_rejection_plot as curves  # noqa: E402
from supply_rejection_plot import PlotDataError  # noqa: E402


def write_run(runs, name, text):
    folder = runs / name
    folder.mkdir(parents=True)
    (folder / curves.CURVE).write_text(text)
    return folder


# CURVE READER
def test_curve_takes_largest_output():
    frequency, current = curves.read_curve(CASES / "supply_rejection_curve.dat")
    assert list(frequency) == [1e3, 1e5, 1e7]
    assert current == pytest.approx([0.44875163913, 0.62, 1.6])


def test_largest_output_in_either_order(tmp_path):
    lines = (CASES / "supply_rejection_curve.dat").read_text().splitlines()
    swapped = [lines[0]]
    for line in lines[1:]:
        values = line.split()
        swapped.append(" ".join([values[0]] + values[1:][::-1]))
    path = tmp_path / "swapped.dat"
    path.write_text("\n".join(swapped) + "\n")
    assert curves.read_curve(path)[1] == pytest.approx(curves.read_curve(CASES / "supply_rejection_curve.dat")[1])


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text((CASES / "supply_rejection_curve.dat").read_text().replace("1.5236400000e+00", "1.52e+0x", 1))
    with pytest.raises(PlotDataError):
        curves.read_curve(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "columns.dat"
    path.write_text((CASES / "supply_rejection_curve.dat").read_text().replace("curve4", "curve5"))
    with pytest.raises(PlotDataError):
        curves.read_curve(path)


def test_frequency_out_of_order_fails(tmp_path):
    lines = (CASES / "supply_rejection_curve.dat").read_text().splitlines()
    path = tmp_path / "order.dat"
    path.write_text("\n".join([lines[0], lines[2], lines[1], lines[3]]) + "\n")
    with pytest.raises(PlotDataError):
        curves.read_curve(path)


# RUN FOLDERS
def test_runs_by_corner_and_temperature(tmp_path):
    text = (CASES / "supply_rejection_curve.dat").read_text()
    write_run(tmp_path, "ss_temp_-20", text)
    write_run(tmp_path, "ff_temp_85", text)
    assert sorted(curves.read_runs(tmp_path)) == [("ff", 85), ("ss", -20)]


def test_missing_curve_fails(tmp_path):
    (tmp_path / "tt_temp_27").mkdir()
    with pytest.raises(PlotDataError):
        curves.read_runs(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(PlotDataError):
        curves.read_runs(tmp_path / "absent")


def test_plot_written(tmp_path):
    write_run(tmp_path / "runs", "tt_temp_27", (CASES / "supply_rejection_curve.dat").read_text())
    output = tmp_path / "curve.png"
    curves.main(["supply_rejection_plot.py", str(tmp_path / "runs"), str(output)])
    assert output.stat().st_size > 0
