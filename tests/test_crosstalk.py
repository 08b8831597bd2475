import shutil
from pathlib import Path

import numpy as np
import pytest

from benchpost import run_post_last

CASES = Path(__file__).resolve().parent / "cases"
DECK = Path(__file__).resolve().parent.parent / "benches" / "crosstalk.spice"
PEAK = 20e-6
OUTPUT = 20e-6
TIME = np.arange(0.0, 5e-6, 1e-9)
PULSES = [(1, 1, 1e-6), (1, -1, 2e-6), (2, 1, 3e-6), (2, -1, 4e-6)]


def glitch(start, height, width=20e-9):
    """A triangle of the given height from start, peaking after width / 2."""
    rise = 1.0 - np.abs(TIME - start - width / 2) / (width / 2)
    return height * np.clip(rise, 0.0, None)


def write_run(folder, glitches=(), pulses=PULSES, swing=0.1, iref=True):
    """Four outputs and IREF (output 5, unless iref is False) at 20 uA with the glitches
    [(output, start, height)] added, and each pulsed input node moving by swing during its pulse."""
    probes = [f"i(vr{k})" for k in range(1, 5)] + (["i(viref)"] if iref else [])
    currents = [np.full_like(TIME, OUTPUT) for _ in probes]
    for output, start, height in glitches:
        currents[output - 1] = currents[output - 1] + glitch(start, height)
    nodes = [np.full_like(TIME, 0.9) for _ in range(4)]
    for channel, sign, start in pulses:
        nodes[channel - 1] = nodes[channel - 1] + glitch(start, sign * swing, 55e-9)
    names = " ".join(probes + [f"v(t{k})" for k in range(1, 5)])
    np.savetxt(folder / "crosstalk.dat", np.column_stack([TIME] + currents + nodes), fmt="%.12e",
               header=f"time {names}", comments=" ")
    lines = [f"peak_a = {PEAK:g}"] + [f"pulse = {channel} {sign} {start:g}" for channel, sign, start in pulses]
    (folder / "pulses.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    return run_post_last("crosstalk.py", folder)


# KNOWN ANSWERS
def test_quiet_outputs_read_zero(tmp_path):
    write_run(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["crosstalk_na"] == pytest.approx(0.0, abs=1e-3)


def test_glitch_on_another_output_reads_its_height(tmp_path):
    write_run(tmp_path, [(3, 1e-6 + 5e-9, 12e-9)])
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["crosstalk_ch1_in_na"] == pytest.approx(12.0, rel=1e-3)
    assert figures["crosstalk_ch1_out_na"] == pytest.approx(0.0, abs=1e-3)
    assert figures["crosstalk_na"] == pytest.approx(12.0, rel=1e-3)
    assert figures["crosstalk_pct"] == pytest.approx(0.06, rel=1e-3)


def test_negative_glitch_reads_its_magnitude(tmp_path):
    write_run(tmp_path, [(4, 2e-6 + 5e-9, -30e-9)])
    _, figures = run(tmp_path)
    assert figures["crosstalk_ch1_out_na"] == pytest.approx(30.0, rel=1e-3)
    assert figures["crosstalk_ch1_in_na"] == pytest.approx(0.0, abs=1e-3)


def test_pulsed_channel_own_output_is_left_out(tmp_path):
    write_run(tmp_path, [(1, 1e-6 + 5e-9, 3e-6), (2, 1e-6 + 5e-9, 5e-9)])
    _, figures = run(tmp_path)
    assert figures["crosstalk_ch1_in_na"] == pytest.approx(5.0, rel=1e-3)


def test_change_is_taken_from_the_value_before_the_pulse(tmp_path):
    # output 3 sits 40 nA above the others throughout: only the glitch on top counts
    write_run(tmp_path, [(3, 3e-6 + 5e-9, 7e-9)])
    data = np.loadtxt(tmp_path / "crosstalk.dat", skiprows=1)
    data[:, 3] += 40e-9
    names = " ".join([f"i(vr{k})" for k in range(1, 5)] + ["i(viref)"] + [f"v(t{k})" for k in range(1, 5)])
    np.savetxt(tmp_path / "crosstalk.dat", data, fmt="%.12e", header=f"time {names}", comments=" ")
    _, figures = run(tmp_path)
    assert figures["crosstalk_ch2_in_na"] == pytest.approx(7.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(9e-9, 16e-9), (16e-9, 9e-9)])
def test_worst_is_the_largest_in_either_order(tmp_path, first, second):
    write_run(tmp_path, [(2, 1e-6 + 5e-9, first), (1, 3e-6 + 5e-9, second)])
    _, figures = run(tmp_path)
    assert figures["crosstalk_ch1_in_na"] == pytest.approx(first * 1e9, rel=1e-3)
    assert figures["crosstalk_ch2_in_na"] == pytest.approx(second * 1e9, rel=1e-3)
    assert figures["crosstalk_na"] == pytest.approx(16.0, rel=1e-3)


def test_own_output_in_a_later_pulse_is_left_out(tmp_path):
    # a glitch on output 1 during channel 1's second pulse is the pulsed output's own, not crosstalk
    write_run(tmp_path, [(1, 2e-6 + 5e-9, 50e-9)])
    _, figures = run(tmp_path)
    assert figures["crosstalk_na"] == pytest.approx(0.0, abs=1e-3)


# IREF AMONG THE OTHER OUTPUTS
@pytest.mark.parametrize("start", [1e-6, 2e-6, 3e-6, 4e-6])
def test_glitch_on_iref_counts_for_any_pulse(tmp_path, start):
    write_run(tmp_path, [(5, start + 5e-9, -14e-9)])
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["crosstalk_na"] == pytest.approx(14.0, rel=1e-3)


def test_macro_without_iref_reads_the_four_outputs(tmp_path):
    write_run(tmp_path, [(2, 1e-6 + 5e-9, 9e-9)], iref=False)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["crosstalk_na"] == pytest.approx(9.0, rel=1e-3)


def test_iref_after_the_nodes_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "crosstalk.dat"
    lines = path.read_text().splitlines()
    header = " time " + " ".join([f"i(vr{k})" for k in range(1, 5)] + [f"v(t{k})" for k in range(1, 5)] + ["i(viref)"])
    path.write_text("\n".join([header] + lines[1:]) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "crosstalk_na" not in figures


# FIFTH OUTPUT
# IREF, an output that no pulse drives
def test_fifth_output_is_read_for_every_pulse(tmp_path):
    write_run(tmp_path, [(5, 4e-6 + 5e-9, -11e-9)])
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["crosstalk_ch2_out_na"] == pytest.approx(11.0, rel=1e-3)
    assert figures["crosstalk_ch1_in_na"] == pytest.approx(0.0, abs=1e-3)
    assert figures["crosstalk_na"] == pytest.approx(11.0, rel=1e-3)


@pytest.mark.parametrize("fifth, second", [(6e-9, 14e-9), (14e-9, 6e-9)])
def test_worst_takes_the_fifth_output_in_either_order(tmp_path, fifth, second):
    write_run(tmp_path, [(5, 1e-6 + 5e-9, fifth), (2, 1e-6 + 5e-9, second)])
    _, figures = run(tmp_path)
    assert figures["crosstalk_ch1_in_na"] == pytest.approx(max(fifth, second) * 1e9, rel=1e-3)
    assert figures["crosstalk_na"] == pytest.approx(14.0, rel=1e-3)


def test_fifth_current_under_another_name_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "crosstalk.dat"
    path.write_text(path.read_text().replace("i(viref)", "i(vr5)", 1))
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "crosstalk_na" not in figures


def test_generator_deck_writes_iref():
    written = [line.split() for line in DECK.read_text().splitlines() if line.startswith("wrdata")]
    assert len(written) == 1
    assert written[0][2:8] == [f"i(vr{k})" for k in range(1, 5)] + ["i(viref)", "v(t1)"]


# BAD INPUTS
def test_missing_waves_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "crosstalk.dat").unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "crosstalk_na" not in figures


def test_missing_schedule_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "pulses.txt").unlink()
    result, _ = run(tmp_path)
    assert result.returncode != 0


def test_garbled_schedule_fails(tmp_path):
    write_run(tmp_path)
    shutil.copy(CASES / "crosstalk_pulses_garbled.txt", tmp_path / "pulses.txt")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "crosstalk_na" not in figures


def test_garbled_waves_fail(tmp_path):
    write_run(tmp_path)
    shutil.copy(CASES / "crosstalk_garbled.dat", tmp_path / "crosstalk.dat")
    result, _ = run(tmp_path)
    assert result.returncode != 0


def test_pulse_that_never_arrived_fails(tmp_path):
    write_run(tmp_path, swing=1e-3)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "no pulse arrived" in result.stderr
    assert "crosstalk_na" not in figures


def test_pulse_after_the_run_fails(tmp_path):
    write_run(tmp_path, pulses=PULSES + [(3, 1, 6e-6)])
    result, _ = run(tmp_path)
    assert result.returncode != 0
