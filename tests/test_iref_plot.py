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


def cut_sweep(text):
    return text.split("IREF at the reset code")[0]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("  27 C: 19.8500 uA", "  27 C: nan uA"), "bad line"),
    (cut_sweep, "before and after"),
    (lambda text: text.replace("  85 C: 19.6000 uA", "  55 C: 19.6000 uA"), "different temperatures"),
])
def test_bad_log_fails(tmp_path, edit, message):
    path = tmp_path / "command.log"
    path.write_text(edit((CASES / "iref_command.txt").read_text()))
    with pytest.raises(iref_plot.PlotDataError, match=message):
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
