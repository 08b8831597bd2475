import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import mismatch_stats  # noqa: E402


def write_samples(folder, pairs):
    for index, (delta, gmr) in enumerate(pairs, start=1):
        sample = folder / f"tt_sample_{index}"
        sample.mkdir()
        (sample / "run.log").write_text(f"Circuit\ndelta_pct = {delta}\ndelta34_pct = 9.9\ngmr_dev_pct = {gmr}\n")


# KNOWN ANSWERS
def test_statistics_of_known_values():
    count, mean, sigma, low, high = mismatch_stats.statistics([1.0, -1.0, 1.0, -1.0])
    assert (count, mean, sigma) == (4, 0.0, 1.0)
    assert (low, high) == (-3.0, 3.0)


def test_statistics_with_offset_mean():
    _, mean, sigma, low, high = mismatch_stats.statistics([2.0, 4.0])
    assert (mean, sigma, low, high) == (3.0, 1.0, 0.0, 6.0)


def test_table_from_sample_logs(tmp_path, capsys):
    write_samples(tmp_path, [(0.5, 2.0), (-0.5, -2.0)])
    mismatch_stats.main(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["delta_pct", "2", "0.000", "0.500", "-1.500", "1.500"]
    assert lines[2].split() == ["gmr_dev_pct", "2", "0.000", "2.000", "-6.000", "6.000"]


# MISSING AND GARBLED INPUT
def test_garbled_value_fails(tmp_path):
    write_samples(tmp_path, [(0.5, "2.0x"), (0.1, 1.0)])
    with pytest.raises(mismatch_stats.RecordError):
        mismatch_stats.main(tmp_path)


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [(0.5, 2.0), (0.1, 1.0)])
    log = tmp_path / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("gmr_dev_pct", "gmr_other"))
    with pytest.raises(mismatch_stats.RecordError):
        mismatch_stats.main(tmp_path)


def test_figure_printed_twice_fails(tmp_path):
    # a sample whose log holds two runs must not pass as one
    write_samples(tmp_path, [(0.5, 2.0), (0.1, 1.0)])
    log = tmp_path / "tt_sample_1" / "run.log"
    log.write_text(log.read_text() + "gmr_dev_pct = 7.0\n")
    with pytest.raises(mismatch_stats.RecordError, match="printed 2 times"):
        mismatch_stats.main(tmp_path)


def test_one_sample_fails(tmp_path):
    write_samples(tmp_path, [(0.5, 2.0)])
    with pytest.raises(mismatch_stats.RecordError, match="fewer than two"):
        mismatch_stats.main(tmp_path)
    with pytest.raises(mismatch_stats.RecordError):
        mismatch_stats.statistics([1.0])


def test_no_samples_fails(tmp_path):
    with pytest.raises(mismatch_stats.RecordError):
        mismatch_stats.main(tmp_path)
