import math
import sys
from pathlib import Path

import numpy as np
import pytest

from benchpost import run_post_last

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import settle  # noqa: E402

FINAL = 20e-6
T0 = 1e-6
TIME = np.arange(0.0, 60e-6, 5e-9)


def first_order(tau, start=T0, begin=0.0, final=FINAL):
    """Step from begin to final at start with time constant tau."""
    elapsed = np.clip(TIME - start, 0.0, None)
    return final + (begin - final) * np.exp(-elapsed / tau)


def ramp(start=0.0):
    """A node that starts at start and follows a 1 us ramp to 1.8 V."""
    return np.where(TIME < T0, start + (1.8 - start) * TIME / T0, 1.8)


def write_run(folder, waves, finals, t0=T0, nodes=None, zero_start=1, check_s=None):
    lines = [f"final_a = {value:.6e}" for value in finals] + [f"t0_s = {t0:.6e}", f"zero_start = {zero_start}"]
    if check_s is not None:
        lines.append(f"check_s = {check_s:.6e}")
    (folder / "finals.txt").write_text("\n".join(lines) + "\n")
    if nodes is None:
        nodes = {"v(VDD)": ramp(), "v(vbp)": ramp(), "v(xdut.vgf)": ramp()}
    names = " ".join(list(settle.PROBES[:len(waves)]) + list(nodes))
    data = np.column_stack([TIME] + list(waves) + list(nodes.values()))
    np.savetxt(folder / "startup.dat", data, fmt="%.10e", header=f"time {names}", comments=" ")


def run(folder):
    return run_post_last("settle.py", folder)


# KNOWN ANSWERS
def test_first_order_rise_settles_at_tau_ln10(tmp_path):
    tau = 2e-6
    write_run(tmp_path, [first_order(tau)] * 5, [FINAL] * 5)
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert figures["t0_us"] == pytest.approx(1.0)
    assert figures["settle_us"] == pytest.approx(tau * math.log(10) * 1e6, abs=0.01)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def test_fall_from_above_settles_and_reads_overshoot(tmp_path):
    # a step from 1.5 times final, starting at t0, peaks at 50% above final
    tau = 3e-6
    wave = first_order(tau, begin=1.5 * FINAL)
    write_run(tmp_path, [wave] * 5, [FINAL] * 5)
    result, figures = run(tmp_path)
    assert figures["settle_us"] == pytest.approx(tau * math.log(5) * 1e6, abs=0.01)
    assert figures["overshoot_pct"] == pytest.approx(50.0, abs=0.01)


def test_start_delayed_after_t0(tmp_path):
    tau = 1e-6
    write_run(tmp_path, [first_order(tau, start=6e-6)] * 5, [FINAL] * 5)
    result, figures = run(tmp_path)
    assert figures["settle_us"] == pytest.approx(5.0 + tau * math.log(10) * 1e6, abs=0.01)


def test_settled_before_t0_reads_zero(tmp_path):
    wave = first_order(1e-6, start=0.0)
    write_run(tmp_path, [wave] * 5, [FINAL] * 5, t0=20e-6)
    result, figures = run(tmp_path)
    assert figures["settle_us"] == 0.0


def test_overshoot_counts_only_after_t0(tmp_path):
    wave = first_order(1e-6)
    wave[TIME < T0] = 2 * FINAL
    bump = (TIME > 30e-6) & (TIME < 31e-6)
    wave[bump] = 1.04 * FINAL
    write_run(tmp_path, [wave] * 5, [FINAL] * 5)
    result, figures = run(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(4.0, abs=1e-6)


# BAND CROSSING BETWEEN SAMPLES
# 1 us samples, so that taking either sample instead of the crossing is off by 0.5 us
COARSE = np.arange(6) * 1e-6


def test_rise_crosses_the_band_between_samples():
    # 16 uA at 2 us and 20 uA at 3 us: 18 uA, the band edge, at 2.5 us
    current = np.array([0.0, 8.0, 16.0, 20.0, 20.0, 20.0]) * 1e-6
    assert settle.settle_time(COARSE, current, FINAL, 0.0) == pytest.approx(2.5e-6, rel=1e-9)
    assert settle.settle_time(COARSE, current, FINAL, 1e-6) == pytest.approx(1.5e-6, rel=1e-9)


def test_fall_crosses_the_band_between_samples():
    # 23 uA at 2 us and 21 uA at 3 us: 22 uA, the upper band edge, at 2.5 us
    current = np.array([40.0, 30.0, 23.0, 21.0, 20.0, 20.0]) * 1e-6
    assert settle.settle_time(COARSE, current, FINAL, 0.0) == pytest.approx(2.5e-6, rel=1e-9)


def test_outside_the_band_at_the_last_sample_fails():
    current = np.array([0.0, 8.0, 16.0, 20.0, 20.0, 17.0]) * 1e-6
    with pytest.raises(settle.BenchDataError, match="last sample"):
        settle.settle_time(COARSE, current, FINAL, 0.0)


def test_repeated_last_time_point_keeps_the_later_sample(tmp_path):
    # the earlier copy of the last point sits outside the band; read as a sample of its own it
    # would move the settling time to the end of the run
    write_run(tmp_path, [first_order(2e-6)] * 5, [FINAL] * 5)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    words = lines[-1].split()
    early = " ".join(words[:1] + [f"{0.5 * FINAL:.10e}"] * 5 + words[6:])
    path.write_text("\n".join(lines[:-1] + [" " + early] + lines[-1:]) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert figures["settle_us"] == pytest.approx(2.0 * math.log(10), abs=0.01)


# WORST OUTPUT
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_output_sets_the_settling_time(tmp_path, order):
    taus = [1e-6, 4e-6]
    fast, slow = (first_order(taus[k]) for k in order)
    write_run(tmp_path, [fast, slow, fast, fast, fast], [FINAL] * 5)
    result, figures = run(tmp_path)
    assert figures["settle_us"] == pytest.approx(4.0 * math.log(10), abs=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_overshoot_wins(tmp_path, order):
    finals = [18e-6, 22e-6]
    peaks = [1.02, 1.07]
    waves = [first_order(1e-6, begin=peaks[k] * finals[k], final=finals[k]) for k in order]
    write_run(tmp_path, waves + waves + waves[:1], [finals[k] for k in order] * 2 + [finals[order[0]]])
    result, figures = run(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(7.0, abs=0.01)


# IREF, THE FIFTH OUTPUT
def test_iref_alone_settling_late_sets_the_time(tmp_path):
    write_run(tmp_path, [first_order(1e-6)] * 4 + [first_order(4e-6)], [FINAL] * 5)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(4.0 * math.log(10), abs=0.01)


def test_iref_alone_overshooting_sets_the_overshoot(tmp_path):
    waves = [first_order(1e-6)] * 4 + [first_order(1e-6, begin=1.06 * 25e-6, final=25e-6)]
    write_run(tmp_path, waves, [FINAL] * 4 + [25e-6])
    result, figures = run(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(6.0, abs=0.01)


def test_iref_alone_short_at_the_check_sets_within(tmp_path):
    write_run(tmp_path, [first_order(1e-6)] * 4 + [first_order(10e-6)], [FINAL] * 5, check_s=10e-6)
    result, figures = run(tmp_path)
    assert figures["within_pct"] == pytest.approx(100 * (1 - math.exp(-1)), abs=0.05)


def test_dead_iref_gives_no_settling_time(tmp_path):
    write_run(tmp_path, [first_order(1e-6)] * 4 + [first_order(1e-6, final=2e-6)], [FINAL] * 4 + [2e-6])
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert "settle_us" not in figures
    assert "under 10 uA" in result.stdout


def test_run_without_iref_fails(tmp_path):
    write_run(tmp_path, [first_order(1e-6)] * 4, [FINAL] * 4)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "5 final_a" in result.stderr
    assert not figures


def test_iref_final_without_its_column_fails(tmp_path):
    write_run(tmp_path, [first_order(1e-6)] * 4, [FINAL] * 4)
    with open(tmp_path / "finals.txt", "a") as file:
        file.write(f"final_a = {FINAL:.6e}\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "i(viref)" in result.stderr
    assert not figures


# NO FIGURE
def test_dead_circuit_gives_no_settling_time(tmp_path):
    wave = first_order(1e-6, final=5e-6)
    write_run(tmp_path, [wave, first_order(1e-6)] * 2 + [wave], [5e-6, FINAL] * 2 + [5e-6])
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert "settle_us" not in figures
    assert "overshoot_pct" not in figures
    assert "under 10 uA" in result.stdout


def test_unsettled_run_gives_no_settling_time(tmp_path):
    # one output levels out 2% under its .op value, inside the 10% band
    short = first_order(1e-6, final=0.98 * FINAL)
    write_run(tmp_path, [first_order(1e-6)] * 3 + [short, first_order(1e-6)], [FINAL] * 5)
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert "settle_us" not in figures
    assert "from the .op value" in result.stdout


# BAD INPUT
def test_missing_waves_fail(tmp_path):
    write_run(tmp_path, [first_order(1e-6)] * 5, [FINAL] * 5)
    (tmp_path / "startup.dat").unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "startup.dat" in result.stderr
    assert not figures


def test_missing_finals_fail(tmp_path):
    write_run(tmp_path, [first_order(1e-6)] * 5, [FINAL] * 5)
    (tmp_path / "finals.txt").unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert not figures


@pytest.mark.parametrize(
    "damage",
    [
        lambda text: text.replace("e-05", "e-0x", 3),
        lambda text: "\n".join(text.splitlines()[:1] + [line.rsplit(" ", 1)[0] for line in text.splitlines()[1:]]),
        lambda text: text.splitlines()[0] + "\n",
        lambda text: text + "nan nan nan nan nan\n",
    ],
    ids=["bad_number", "short_rows", "header_only", "nan_row"],
)
def test_garbled_waves_fail(tmp_path, damage):
    write_run(tmp_path, [first_order(1e-6)] * 5, [FINAL] * 5)
    path = tmp_path / "startup.dat"
    path.write_text(damage(path.read_text()))
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in figures


def test_garbled_finals_fail(tmp_path):
    write_run(tmp_path, [first_order(1e-6)] * 5, [FINAL] * 5)
    (tmp_path / "finals.txt").write_text("final_a = \nt0_s = 1e-6\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert not figures


def test_run_ending_before_t0_fails(tmp_path):
    write_run(tmp_path, [first_order(1e-6)] * 5, [FINAL] * 5, t0=100e-6)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "before t0" in result.stderr


# START FROM ZERO
@pytest.mark.parametrize("node", ["v(VDD)", "v(vbp)", "v(xdut.vgf)"])
def test_start_from_a_nodeset_fails(tmp_path, node):
    nodes = {"v(VDD)": ramp(), "v(vbp)": ramp(), "v(xdut.vgf)": ramp()}
    nodes[node] = ramp(start=0.9)
    write_run(tmp_path, [first_order(1e-6)] * 5, [FINAL] * 5, nodes=nodes)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "not a start from zero" in result.stderr
    assert node.lower() in result.stderr
    assert not figures


def test_first_sample_under_a_millivolt_passes(tmp_path):
    nodes = {"v(VDD)": ramp(start=0.9e-3), "v(vbp)": ramp(start=-0.9e-3)}
    write_run(tmp_path, [first_order(1e-6)] * 5, [FINAL] * 5, nodes=nodes)
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert "settle_us" in figures


def test_first_sample_of_two_millivolts_fails(tmp_path):
    nodes = {"v(VDD)": ramp(start=2e-3), "v(vbp)": ramp()}
    write_run(tmp_path, [first_order(1e-6)] * 5, [FINAL] * 5, nodes=nodes)
    result, figures = run(tmp_path)
    assert result.returncode != 0


@pytest.mark.parametrize("missing", ["v(VDD)", "v(vbp)"])
def test_start_from_zero_needs_supply_and_vbp(tmp_path, missing):
    nodes = {"v(VDD)": ramp(), "v(vbp)": ramp()}
    del nodes[missing]
    write_run(tmp_path, [first_order(1e-6)] * 5, [FINAL] * 5, nodes=nodes)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert missing.lower() in result.stderr


def test_run_from_the_operating_point_skips_the_zero_check(tmp_path):
    nodes = {"v(VDD)": ramp(start=1.8), "v(vbp)": ramp(start=1.1)}
    write_run(tmp_path, [first_order(1e-6)] * 5, [FINAL] * 5, nodes=nodes, zero_start=0)
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert "settle_us" in figures


# SHARE OF FINAL AT THE CHECK TIME
def test_within_at_check_time_known_answer(tmp_path):
    # tau = 10 us, checked 10 us after t0: 1 - exp(-1) of the way, 36.8% short
    write_run(tmp_path, [first_order(10e-6)] * 5, [FINAL] * 5, check_s=10e-6)
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert figures["within_pct"] == pytest.approx(100 * (1 - math.exp(-1)), abs=0.05)


def test_within_counts_an_output_above_final(tmp_path):
    wave = first_order(10e-6, begin=1.5 * FINAL)
    write_run(tmp_path, [wave] * 5, [FINAL] * 5, check_s=10e-6)
    result, figures = run(tmp_path)
    assert figures["within_pct"] == pytest.approx(100 - 50 * math.exp(-1), abs=0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_within_takes_the_worst_output(tmp_path, order):
    taus = [2e-6, 10e-6]
    fast, slow = (first_order(taus[k]) for k in order)
    write_run(tmp_path, [fast, slow, fast, fast, fast], [FINAL] * 5, check_s=10e-6)
    result, figures = run(tmp_path)
    assert figures["within_pct"] == pytest.approx(100 * (1 - math.exp(-1)), abs=0.05)


def test_within_printed_on_an_unsettled_run(tmp_path):
    # the judged figure stands even when the run ends off its .op value
    short = first_order(1e-6, final=0.95 * FINAL)
    write_run(tmp_path, [short] * 5, [FINAL] * 5, check_s=20e-6)
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert figures["within_pct"] == pytest.approx(95.0, abs=0.01)
    assert "settle_us" not in figures


def test_check_after_the_run_fails(tmp_path):
    write_run(tmp_path, [first_order(1e-6)] * 5, [FINAL] * 5, check_s=100e-6)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "within_pct" not in figures


@pytest.mark.parametrize(
    "damage",
    [
        lambda text: text.replace("zero_start = 1\n", ""),
        lambda text: text + "t0_s = 2e-6\n",
        lambda text: text + "check_s = -1e-6\n",
    ],
    ids=["no_zero_start", "t0_twice", "negative_check"],
)
def test_bad_finals_fail(tmp_path, damage):
    write_run(tmp_path, [first_order(1e-6)] * 5, [FINAL] * 5)
    path = tmp_path / "finals.txt"
    path.write_text(damage(path.read_text()))
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert not figures


@pytest.mark.parametrize(
    "header",
    ["time i(vr2) i(vr1) i(vr3) i(vr4) i(viref) v(vdd) v(vbp) v(xdut.vgf)",
     "time i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(vdd) i(vsup) v(xdut.vgf)",
     "time i(viref) i(vr1) i(vr2) i(vr3) i(vr4) v(vdd) v(vbp) v(xdut.vgf)",
     "time i(vr1) i(vr2) i(vr3) i(vr4) v(vdd) v(vbp) v(xdut.vgf) i(viref)"],
    ids=["outputs_out_of_order", "current_among_nodes", "iref_first", "iref_among_nodes"],
)
def test_wrong_header_fails(tmp_path, header):
    write_run(tmp_path, [first_order(1e-6)] * 5, [FINAL] * 5)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([" " + header] + lines[1:]) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0


def test_repeated_last_time_point_is_read_once(tmp_path):
    write_run(tmp_path, [first_order(2e-6)] * 5, [FINAL] * 5)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + lines[-1:]) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert figures["settle_us"] == pytest.approx(2.0 * math.log(10), abs=0.01)


def test_time_going_back_fails(tmp_path):
    write_run(tmp_path, [first_order(2e-6)] * 5, [FINAL] * 5)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[1:3][::-1] + lines[3:]) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in figures
