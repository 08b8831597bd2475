import sys
from pathlib import Path

import numpy as np
import pytest

from benchpost import run_post_last

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from settle import PROBES  # noqa: E402

FINAL = 20e-6
PERIOD = 26e-6
LOW = 1e-6
FIRST = 10e-6
CHECK = 20e-6
TIME = np.arange(0.0, 90e-6, 20e-9)


def enable(cycles=3):
    """1.8 V, low for LOW at FIRST and every PERIOD after, for the given number of pulses."""
    wave = np.full_like(TIME, 1.8)
    for k in range(cycles):
        start = FIRST + k * PERIOD
        wave[(TIME >= start) & (TIME < start + LOW)] = 0.0
    return wave


def recovering(shortfall):
    """An output that drops to zero while ENA is low and comes back to final less shortfall[k] after pulse k."""
    wave = np.full_like(TIME, FINAL)
    for k, short in enumerate(shortfall):
        start = FIRST + k * PERIOD
        wave[(TIME >= start) & (TIME < start + LOW)] = 0.0
        wave[(TIME >= start + LOW) & (TIME < start + PERIOD)] = FINAL * (1 - short)
    return wave


def write_run(folder, waves, cycles=3, check_s=CHECK, ena=None, finals=None):
    finals = [FINAL] * len(waves) if finals is None else finals
    lines = [f"final_a = {value:.6e}" for value in finals] + [f"cycles = {cycles}", f"check_s = {check_s:.6e}"]
    (folder / "finals.txt").write_text("\n".join(lines) + "\n")
    ena = enable() if ena is None else ena
    names = " ".join(list(PROBES[:len(waves)]) + ["v(VDD)", "v(ENA)"])
    data = np.column_stack([TIME] + list(waves) + [np.full_like(TIME, 1.8), ena])
    np.savetxt(folder / "startup.dat", data, fmt="%.10e", header=f"time {names}", comments=" ")


def run(folder):
    return run_post_last("cycles.py", folder)


# KNOWN ANSWERS
def test_worst_cycle_sets_the_figure(tmp_path):
    write_run(tmp_path, [recovering([0.02, 0.15, 0.05])] * 5)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["within_pct"] == pytest.approx(85.0, abs=1e-6)
    assert figures["worst_cycle"] == 2


def test_output_above_final_counts(tmp_path):
    write_run(tmp_path, [recovering([0.0, -0.3, 0.0])] * 5)
    _, figures = run(tmp_path)
    assert figures["within_pct"] == pytest.approx(70.0, abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_output_wins_in_either_order(tmp_path, order):
    waves = [recovering([0.01, 0.01, 0.01]), recovering([0.01, 0.01, 0.2])]
    write_run(tmp_path, [waves[order[0]], waves[order[1]]] + [waves[0]] * 3)
    _, figures = run(tmp_path)
    assert figures["within_pct"] == pytest.approx(80.0, abs=1e-6)
    assert figures["worst_cycle"] == 3


def test_output_stuck_off_reads_zero(tmp_path):
    wave = recovering([0.0, 0.0, 0.0])
    wave[TIME >= FIRST + PERIOD] = 0.0
    write_run(tmp_path, [wave] * 5)
    _, figures = run(tmp_path)
    assert figures["within_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["worst_cycle"] == 2


def test_check_is_taken_after_the_rise_not_the_fall(tmp_path):
    # back only 5 us after each rise: judged 20 us after the rise, so in band
    wave = recovering([0.0, 0.0, 0.0])
    for k in range(3):
        rise = FIRST + k * PERIOD + LOW
        wave[(TIME >= rise) & (TIME < rise + 5e-6)] = 0.0
    write_run(tmp_path, [wave] * 5)
    _, figures = run(tmp_path)
    assert figures["within_pct"] == pytest.approx(100.0, abs=1e-6)


# IREF, THE FIFTH OUTPUT
def test_iref_alone_short_sets_the_figure(tmp_path):
    write_run(tmp_path, [recovering([0.01, 0.01, 0.01])] * 4 + [recovering([0.01, 0.12, 0.01])])
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["within_pct"] == pytest.approx(88.0, abs=1e-6)
    assert figures["worst_cycle"] == 2


def test_run_without_iref_fails(tmp_path):
    write_run(tmp_path, [recovering([0.0, 0.0, 0.0])] * 4)
    result, figures = run(tmp_path)
    assert result.returncode != 0 and not figures
    assert "5 final_a" in result.stderr


# MISSING OR GARBLED INPUT
def test_fewer_rises_than_asked_fail(tmp_path):
    write_run(tmp_path, [recovering([0.0, 0.0, 0.0])] * 5, ena=enable(2))
    result, figures = run(tmp_path)
    assert result.returncode != 0 and "within_pct" not in figures
    assert "rises 2 times" in result.stderr


def test_enable_that_never_falls_fails(tmp_path):
    write_run(tmp_path, [recovering([0.0, 0.0, 0.0])] * 5, ena=np.full_like(TIME, 1.8))
    result, figures = run(tmp_path)
    assert result.returncode != 0 and "within_pct" not in figures


def test_check_after_the_run_fails(tmp_path):
    write_run(tmp_path, [recovering([0.0, 0.0, 0.0])] * 5, check_s=60e-6)
    result, figures = run(tmp_path)
    assert result.returncode != 0 and "within_pct" not in figures


def test_missing_enable_column_fails(tmp_path):
    write_run(tmp_path, [recovering([0.0, 0.0, 0.0])] * 5)
    text = (tmp_path / "startup.dat").read_text().replace("v(ENA)", "v(vbp)", 1)
    (tmp_path / "startup.dat").write_text(text)
    result, _ = run(tmp_path)
    assert result.returncode != 0 and "v(ena)" in result.stderr


def test_missing_waves_fail(tmp_path):
    write_run(tmp_path, [recovering([0.0, 0.0, 0.0])] * 5)
    (tmp_path / "startup.dat").unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0 and not figures


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("cycles = 3", "cycles = three"),
    lambda text: text.replace("cycles = 3\n", ""),
    lambda text: text.replace("check_s", "checks"),
    lambda text: text + "cycles = 3\n",
    lambda text: text.replace("cycles = 3", "cycles = 2.5"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("final_a")) + "\n",
])
def test_bad_settings_fail(tmp_path, damage):
    write_run(tmp_path, [recovering([0.0, 0.0, 0.0])] * 5)
    path = tmp_path / "finals.txt"
    path.write_text(damage(path.read_text()))
    result, figures = run(tmp_path)
    assert result.returncode != 0 and not figures


def test_garbled_waves_fail(tmp_path):
    write_run(tmp_path, [recovering([0.0, 0.0, 0.0])] * 5)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0 and not figures


def test_zero_final_fails(tmp_path):
    write_run(tmp_path, [recovering([0.0, 0.0, 0.0])] * 5, finals=[FINAL, FINAL, 0.0, FINAL, FINAL])
    result, figures = run(tmp_path)
    assert result.returncode != 0 and not figures
