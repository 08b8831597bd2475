import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import iref_plot  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_log_gives_both_sweeps_at_1v8_and_the_code():
    untrimmed, trimmed, code = iref_plot.read_log(CASES / "iref_command.txt")
    assert code == 33
    assert untrimmed == {-20.0: 19.95, 27.0: 19.85, 85.0: 19.6}
    assert trimmed == {-20.0: 20.1, 27.0: 20.0, 85.0: 19.8}


def test_garbled_point_fails(tmp_path):
    text = (CASES / "iref_command.txt").read_text().replace("  27 C: 19.8500 uA", "  27 C: nan uA")
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(iref_plot.PlotDataError, match="bad line"):
        iref_plot.read_log(path)


def test_log_without_the_untrimmed_sweep_fails(tmp_path):
    text = (CASES / "iref_command.txt").read_text().split("IREF at the reset code")[0]
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(iref_plot.PlotDataError, match="before and after"):
        iref_plot.read_log(path)


def test_sweeps_at_different_temperatures_fail(tmp_path):
    text = (CASES / "iref_command.txt").read_text().replace("  85 C: 19.6000 uA", "  55 C: 19.6000 uA")
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(iref_plot.PlotDataError, match="different temperatures"):
        iref_plot.read_log(path)


def test_missing_corner_fails(tmp_path):
    folder = tmp_path / "spec" / "iref_trim" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text((CASES / "iref_command.txt").read_text())
    with pytest.raises(iref_plot.PlotDataError, match="cannot read"):
        iref_plot.read_run(tmp_path)


def test_plot_writes_a_png(tmp_path):
    curves = {"tt": iref_plot.read_log(CASES / "iref_command.txt")}
    path = tmp_path / "iref.png"
    iref_plot.plot(curves, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
