import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import comparison  # noqa: E402


def write_run(spec, bench, point, log):
    corner, temp, vdd = point
    run = spec / bench / f"{corner}_temp_{temp}_vdd_{vdd}"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"* run at {corner}, {vdd:g} V, {temp:g} C, res high, cap high\n.temp {temp:g}\n")
    shutil.copy(CASES / log, run / "run.log")
    return run


def write_spec(spec, hot=None):
    """Every expected point for both benches; the generator reads comparison_main_hot.txt at hot."""
    for point in comparison.expected_points():
        write_run(spec, "main", point, "comparison_main_hot.txt" if point == hot else "comparison_main.txt")
        write_run(spec, "resistor_mirror", point, "comparison_mirror.txt")


# KNOWN ANSWERS
def test_figures_of_a_log():
    assert comparison.read_figures(CASES / "comparison_main.txt") == (-0.7, 20.5)
    assert comparison.read_figures(CASES / "comparison_mirror.txt") == (3.1, 18.0)


def test_point_from_deck_header(tmp_path):
    run = write_run(tmp_path, "main", ("ss", -20.0, 1.62), "comparison_main.txt")
    assert comparison.read_point(run / "run.sp") == ("ss", -20.0, 1.62)


def test_table_names_the_worst(tmp_path):
    hot = ("ff", 85.0, 1.98)
    write_spec(tmp_path, hot=hot)
    text = comparison.table(comparison.collect([tmp_path]))
    lines = text.splitlines()
    assert lines[3].split() == ["tt", "-20", "1.62", "-0.70", "+3.10", "20.50", "18.00"]
    assert ["ff", "85", "1.98", "+3.50", "+3.10", "25.00", "18.00"] in [line.split() for line in lines]
    assert [line for line in lines if line.startswith("Worst")][0].split() == ["Worst", "+3.50", "+3.10", "25.00", "18.00"]
    assert "worst generator gm R: +3.50 % at ff, 85 C, 1.98 V" in lines
    assert "worst generator I1: 25.00 uA at ff, 85 C, 1.98 V" in lines
    assert "worst mirror gm R: +3.10 % at tt, -20 C, 1.62 V" in lines


def test_two_spec_folders_join(tmp_path):
    typical, grid = tmp_path / "typical", tmp_path / "grid"
    for point in comparison.expected_points():
        spec = typical if point == comparison.TYPICAL else grid
        write_run(spec, "main", point, "comparison_main.txt")
        write_run(spec, "resistor_mirror", point, "comparison_mirror.txt")
    assert len(comparison.collect([typical, grid])) == 17


# WORST IN BOTH ORDERS
@pytest.mark.parametrize("first, second", [(2.0, -3.0), (-3.0, 2.0)])
def test_worst_gm_keeps_sign(first, second):
    a, b = ("tt", -20.0, 1.62), ("ss", 85.0, 1.98)
    runs = {a: {"main": (first, 20.0)}, b: {"main": (second, 20.0)}}
    value, point = comparison.worst(runs, "main", 0, abs)
    assert value == -3.0
    assert point == (a if first == -3.0 else b)


@pytest.mark.parametrize("first, second", [(18.0, 21.5), (21.5, 18.0)])
def test_worst_current_is_furthest_from_target(first, second):
    a, b = ("tt", -20.0, 1.62), ("ff", 85.0, 1.98)
    runs = {a: {"resistor_mirror": (0.0, first)}, b: {"resistor_mirror": (0.0, second)}}
    value, point = comparison.worst(runs, "resistor_mirror", 1, lambda current: abs(current - 20.0))
    assert value == 18.0
    assert point == (a if first == 18.0 else b)


# MISSING AND GARBLED INPUT
def test_garbled_value_fails(tmp_path):
    shutil.copy(CASES / "comparison_garbled.txt", tmp_path / "run.log")
    with pytest.raises(comparison.RecordError):
        comparison.read_figures(tmp_path / "run.log")


def test_cut_log_fails(tmp_path):
    with pytest.raises(comparison.RecordError):
        comparison.read_figures(CASES / "comparison_short.txt")


def test_missing_point_fails(tmp_path):
    write_spec(tmp_path)
    shutil.rmtree(tmp_path / "main" / "fs_temp_85.0_vdd_1.62")
    shutil.rmtree(tmp_path / "resistor_mirror" / "fs_temp_85.0_vdd_1.62")
    with pytest.raises(comparison.RecordError):
        comparison.collect([tmp_path])


def test_one_bench_missing_at_a_point_fails(tmp_path):
    write_spec(tmp_path)
    shutil.rmtree(tmp_path / "resistor_mirror" / "ss_temp_-20.0_vdd_1.98")
    with pytest.raises(comparison.RecordError):
        comparison.collect([tmp_path])


def test_point_run_twice_fails(tmp_path):
    write_spec(tmp_path)
    write_spec(tmp_path / "again")
    with pytest.raises(comparison.RecordError):
        comparison.collect([tmp_path, tmp_path / "again"])


def test_garbled_header_fails(tmp_path):
    run = write_run(tmp_path, "main", ("tt", 27.0, 1.8), "comparison_main.txt")
    (run / "run.sp").write_text("* run at tt\n")
    with pytest.raises(comparison.RecordError):
        comparison.read_point(run / "run.sp")


def test_command_exits_non_zero_without_runs(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "comparison.py"), str(tmp_path / "absent")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
