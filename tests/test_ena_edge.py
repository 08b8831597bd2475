import math
import shutil
from pathlib import Path

import sys

import numpy as np
import pytest

from benchpost import run_post_last

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from settle import PROBES  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RUNNING = 20e-6
TIME = np.arange(0.0, 200e-6, 0.1e-6)
T0 = 70e-6


def rise(start, tau, final=RUNNING):
    elapsed = np.clip(TIME - start, 0.0, None)
    return np.where(TIME < start, 0.0, final * (1.0 - np.exp(-elapsed / tau)))


def fall(start, tau, running=RUNNING):
    elapsed = np.clip(TIME - start, 0.0, None)
    return running * np.exp(-elapsed / tau)


def write_run(folder, waves, finals=(RUNNING,) * 5, t0=T0, trip=60e-6, falling=0, skip=()):
    lines = [f"final_a = {value:.6e}" for value in finals]
    settings = {"t0_s": f"{t0:.6e}", "trip_s": f"{trip:.6e}", "falling": str(falling)}
    lines += [f"{name} = {value}" for name, value in settings.items() if name not in skip]
    (folder / "finals.txt").write_text("\n".join(lines) + "\n")
    names = " ".join(list(PROBES[:len(waves)]) + ["v(ena)", "v(xdut.eni)"])
    ena = 1.8 * (1.0 - np.exp(-TIME / 100e-6))
    data = np.column_stack([TIME] + list(waves) + [ena, np.where(TIME < trip, 0.0, 1.8)])
    np.savetxt(folder / "startup.dat", data, fmt="%.10e", header=f"time {names}", comments=" ")


def run(folder):
    return run_post_last("ena_edge.py", folder)


# KNOWN ANSWERS
def test_rise_after_t0_settles_at_tau_ln10(tmp_path):
    tau = 2e-6
    write_run(tmp_path, [rise(75e-6, tau)] * 5, trip=74e-6)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["t0_us"] == pytest.approx(70.0)
    assert figures["settle_us"] == pytest.approx(5.0 + tau * math.log(10) * 1e6, abs=0.02)
    assert figures["settle_trip_us"] == pytest.approx(1.0 + tau * math.log(10) * 1e6, abs=0.02)
    assert figures["peak_pct"] == pytest.approx(100.0, abs=0.01)
    assert figures["trip_us"] == pytest.approx(4.0)


def test_rise_settled_before_t0_reads_zero_and_a_negative_trip(tmp_path):
    write_run(tmp_path, [rise(50e-6, 1e-6)] * 5, trip=49e-6)
    result, figures = run(tmp_path)
    assert figures["settle_us"] == 0.0
    assert figures["settle_trip_us"] == pytest.approx(1.0 + math.log(10), abs=0.02)
    assert figures["trip_us"] == pytest.approx(-21.0)


def test_fall_counts_until_every_output_stays_below_a_tenth(tmp_path):
    tau = 0.5e-6
    write_run(tmp_path, [fall(100e-6, tau)] * 5, trip=99e-6, falling=1)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(30.0 + tau * math.log(10) * 1e6, abs=0.02)
    assert figures["settle_trip_us"] == pytest.approx(1.0 + tau * math.log(10) * 1e6, abs=0.02)
    assert figures["peak_pct"] == pytest.approx(100.0, abs=0.01)


def test_fall_that_chatters_counts_its_last_return(tmp_path):
    # off at 80 us, back at full from 110 to 120 us, off again
    wave = fall(80e-6, 0.5e-6)
    back = (TIME >= 110e-6) & (TIME < 120e-6)
    wave[back] = 1.2 * RUNNING
    wave[TIME >= 120e-6] = fall(120e-6, 0.5e-6)[TIME >= 120e-6] * 1.2
    write_run(tmp_path, [wave] * 5, trip=80e-6, falling=1)
    result, figures = run(tmp_path)
    assert figures["settle_us"] == pytest.approx(50.0 + 0.5 * math.log(12), abs=0.05)
    assert figures["peak_pct"] == pytest.approx(120.0, abs=0.01)


# WORST OF FOUR
@pytest.mark.parametrize("order", [1, -1])
def test_slowest_output_sets_the_time(tmp_path, order):
    waves = [rise(75e-6, 1e-6), rise(75e-6, 4e-6), rise(75e-6, 1e-6), rise(75e-6, 1e-6), rise(75e-6, 1e-6)][::order]
    write_run(tmp_path, waves)
    result, figures = run(tmp_path)
    assert figures["settle_us"] == pytest.approx(5.0 + 4.0 * math.log(10), abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_highest_peak_against_its_own_running_value(tmp_path, order):
    # output 2 peaks at 30 uA against 25 uA (120%), output 3 at 33 uA against 30 uA (110%)
    waves = [rise(75e-6, 1e-6), rise(75e-6, 1e-6, final=25e-6), rise(75e-6, 1e-6, final=30e-6), rise(75e-6, 1e-6),
             rise(75e-6, 1e-6)]
    finals = [RUNNING, 25e-6, 30e-6, RUNNING, RUNNING]
    waves[1] = np.where((TIME > 80e-6) & (TIME < 82e-6), 30e-6, waves[1])
    waves[2] = np.where((TIME > 80e-6) & (TIME < 82e-6), 33e-6, waves[2])
    write_run(tmp_path, waves[::order], finals=finals[::order])
    result, figures = run(tmp_path)
    assert figures["peak_pct"] == pytest.approx(120.0, abs=0.01)


# IREF, THE FIFTH OUTPUT
def test_iref_alone_rising_late_sets_both_times(tmp_path):
    write_run(tmp_path, [rise(75e-6, 1e-6)] * 4 + [rise(80e-6, 1e-6)], trip=74e-6)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(10.0 + math.log(10), abs=0.02)
    assert figures["settle_trip_us"] == pytest.approx(6.0 + math.log(10), abs=0.02)


def test_iref_alone_falling_late_sets_the_time(tmp_path):
    write_run(tmp_path, [fall(100e-6, 0.5e-6)] * 4 + [fall(120e-6, 0.5e-6)], trip=99e-6, falling=1)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(50.0 + 0.5 * math.log(10), abs=0.02)


def test_iref_alone_peaking_sets_the_peak(tmp_path):
    iref = np.where((TIME > 80e-6) & (TIME < 82e-6), 23e-6, rise(75e-6, 1e-6))
    write_run(tmp_path, [rise(75e-6, 1e-6)] * 4 + [iref])
    result, figures = run(tmp_path)
    assert figures["peak_pct"] == pytest.approx(115.0, abs=0.01)


def test_run_without_the_iref_column_fails(tmp_path):
    write_run(tmp_path, [rise(75e-6, 1e-6)] * 4)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "i(viref)" in result.stderr
    assert not figures


# SWAPPED OR UNFINISHED RUNS
def test_falling_run_judged_as_rising_fails(tmp_path):
    write_run(tmp_path, [fall(100e-6, 0.5e-6)] * 5, falling=0)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in figures


def test_rising_run_judged_as_falling_fails(tmp_path):
    write_run(tmp_path, [rise(75e-6, 1e-6)] * 5, falling=1)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in figures


def test_trip_after_the_run_fails(tmp_path):
    write_run(tmp_path, [rise(75e-6, 1e-6)] * 5, trip=300e-6)
    result, _ = run(tmp_path)
    assert result.returncode != 0


def test_t0_after_the_run_fails(tmp_path):
    write_run(tmp_path, [rise(75e-6, 1e-6)] * 5, t0=300e-6)
    result, _ = run(tmp_path)
    assert result.returncode != 0


def test_dead_generator_fails(tmp_path):
    write_run(tmp_path, [np.zeros_like(TIME)] * 5, finals=(1e-9,) * 5)
    result, _ = run(tmp_path)
    assert result.returncode != 0


# MISSING AND GARBLED INPUT
@pytest.mark.parametrize("name", ["t0_s", "trip_s", "falling"])
def test_missing_setting_fails(tmp_path, name):
    write_run(tmp_path, [rise(75e-6, 1e-6)] * 5, skip=(name,))
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert not figures


def test_four_finals_fail(tmp_path):
    write_run(tmp_path, [rise(75e-6, 1e-6)] * 5, finals=(RUNNING,) * 4)
    result, _ = run(tmp_path)
    assert result.returncode != 0


def test_falling_flag_other_than_zero_or_one_fails(tmp_path):
    write_run(tmp_path, [rise(75e-6, 1e-6)] * 5, falling=2)
    result, _ = run(tmp_path)
    assert result.returncode != 0


def test_garbled_finals_fail(tmp_path):
    write_run(tmp_path, [rise(75e-6, 1e-6)] * 5)
    shutil.copy(CASES / "ena_edge_finals_garbled.txt", tmp_path / "finals.txt")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert not figures


def test_missing_waves_fail(tmp_path):
    write_run(tmp_path, [rise(75e-6, 1e-6)] * 5)
    (tmp_path / "startup.dat").unlink()
    result, _ = run(tmp_path)
    assert result.returncode != 0


def test_truncated_waves_fail(tmp_path):
    write_run(tmp_path, [rise(75e-6, 1e-6)] * 5)
    lines = (tmp_path / "startup.dat").read_text().splitlines()
    lines[-1] = lines[-1][:20]
    (tmp_path / "startup.dat").write_text("\n".join(lines) + "\n")
    result, _ = run(tmp_path)
    assert result.returncode != 0
