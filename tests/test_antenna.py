import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import antenna  # noqa: E402


def read(name):
    return antenna.violations((CASES / name).read_text())


def test_one_violation():
    (found,) = read("antenna_violation.txt")
    assert found["cell"] == "bias_filter_0" and found["plane"] == "metal4"
    assert found["ratio"] == pytest.approx(458.088) and found["limit"] == 400
    # XSN's gate is 2 um by 0.15 um
    x0, y0, x1, y1 = found["gate"]
    assert (x1 - x0, y1 - y0) == (pytest.approx(2.0), pytest.approx(0.15))
    assert (x0, y0) == (pytest.approx(310.125), pytest.approx(42.415))
    assert antenna.describe(found) == ("bias_filter_0: metal4 ratio 458.1 > 400, gate from (310.125, 42.415) "
                                       "to (312.125, 42.565) um")


def test_two_violations_in_order():
    found = read("antenna_two.txt")
    assert [(v["cell"], v["plane"], v["ratio"]) for v in found] == [
        ("bias_filter_0", "metal4", pytest.approx(458.088)), ("bias_startup_0", "metal2", pytest.approx(512.5))]
    assert "antenna" not in found[1]


def test_clean():
    assert read("antenna_clean.txt") == []


def test_unfinished_log_fails():
    with pytest.raises(antenna.AntennaError, match="did not finish"):
        read("antenna_unfinished.txt")


def test_never_started_fails():
    with pytest.raises(antenna.AntennaError, match="never reached"):
        antenna.violations("Reading extract file.\nantenna check finished\n")


def test_garbled_line_fails():
    with pytest.raises(antenna.AntennaError, match="unread line: Gate rect"):
        read("antenna_garbled.txt")


def test_violation_without_ratio_fails():
    with pytest.raises(antenna.AntennaError, match="lacks ratio"):
        read("antenna_no_ratio.txt")


def test_missing_gds_fails(tmp_path, capsys):
    assert antenna.main([str(tmp_path / "none.gds"), str(tmp_path / "run")]) == 1
    assert "is missing" in capsys.readouterr().out


def test_violation_left_as_feedback_only_fails():
    with pytest.raises(antenna.AntennaError, match="shows 0 violations where Magic left 1 feedback"):
        read("antenna_silent.txt")


def test_missing_feedback_count_fails():
    text = (CASES / "antenna_clean.txt").read_text().replace("antenna feedback 0\n", "")
    with pytest.raises(antenna.AntennaError, match="no count of Magic's feedback"):
        antenna.violations(text)


def test_violation_on_standard_error_after_the_check():
    (found,) = read("antenna_stderr.txt")
    assert found["ratio"] == pytest.approx(458.088) and found["plane"] == "metal4"


def test_violations_without_feedback_fail():
    text = (CASES / "antenna_violation.txt").read_text().replace("antenna feedback 1", "antenna feedback 0")
    with pytest.raises(antenna.AntennaError, match="shows 1 violations where Magic left 0"):
        antenna.violations(text)


# PLANTED FAULT
LEAVES = ["bias_core", "bias_startup", "bias_filter", "bias_mirror", "bias_iref"]


def test_dropped_bridge_is_found(tmp_path):
    """The macro drawn from a copy of the layout scripts with the m5 bridges left out must fail on
    BYP's gate in the filter (XSN, 2 um by 0.15 um)."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests/faults/antenna_bridge_dropped.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    gds = tmp_path / "build/gds"
    gds.mkdir(parents=True)
    for leaf in LEAVES:
        shutil.copy(ROOT / "build/gds" / f"{leaf}.gds", gds)
    subprocess.run([sys.executable, "layout/draw.py", "bias_top"], cwd=tmp_path, check=True, capture_output=True)

    found = antenna.violations(antenna.run(gds / "bias_top.gds", "bias_top", tmp_path / "antenna"))
    byp = [v for v in found if v["cell"] == "bias_filter_0" and v["plane"] == "metal4"]
    assert len(byp) == 1 and byp[0]["ratio"] > byp[0]["limit"] == 400
    x0, y0, x1, y1 = byp[0]["gate"]
    assert (x1 - x0, y1 - y0) == (pytest.approx(2.0), pytest.approx(0.15))
