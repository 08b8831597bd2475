import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import iref_trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GENERATOR = Path(__file__).resolve().parent.parent / "benches" / "generator.inc"
STEP = 0.13e-6  # 0.65% of 20 uA


def design(scale=1.0):
    """IREF of the trim mirror as drawn: 123 + code units of 154 at the middle, times scale."""
    return lambda code: scale * 20e-6 * (123 + code) / 154


# STRAPS
def test_code_32_matches_the_straps_in_the_generator():
    straps = {}
    for line in GENERATOR.read_text().splitlines():
        words = line.split()
        if words and re.fullmatch(r"RT[HL]\d", words[0]):
            straps[words[0].lower()] = 1e12 if words[3] == "1t" else float(words[3])
    assert straps == iref_trim.straps(32)


def test_bit_high_ties_its_inverter_input_to_ground():
    assert iref_trim.straps(1)["rtl0"] == 1.0 and iref_trim.straps(1)["rth0"] == 1e12
    assert iref_trim.straps(1)["rtl5"] == 1e12 and iref_trim.straps(1)["rth5"] == 1.0
    assert all(iref_trim.straps(63)[f"rtl{bit}"] == 1.0 for bit in range(6))


def test_code_out_of_range_fails():
    for code in (-1, 64):
        with pytest.raises(iref_trim.BenchDataError):
            iref_trim.straps(code)


# SEARCH
def test_search_finds_the_middle_code_within_nine_points():
    code, values = iref_trim.search(design())
    assert code == 31
    assert len(values) <= 9


def test_search_on_a_high_die():
    # 1.1 times high: 123 + code = 154 / 1.1 = 140, so code 17
    code, _ = iref_trim.search(design(1.1))
    assert code == 17


def test_search_on_a_low_die():
    # 0.9 times low: 123 + code = 171.1, so code 48
    code, _ = iref_trim.search(design(0.9))
    assert code == 48


def test_search_takes_the_nearer_neighbour_in_both_directions():
    below = {code: 19e-6 + code * 0.1e-6 for code in range(64)}
    below[10] = 19.99e-6
    below[11] = 20.5e-6
    assert iref_trim.search(below.__getitem__)[0] == 10
    above = dict(below)
    above[10] = 19.5e-6
    above[11] = 20.01e-6
    assert iref_trim.search(above.__getitem__)[0] == 11


def test_search_stops_at_the_ends():
    assert iref_trim.search(design(2.0))[0] == 0
    assert iref_trim.search(design(0.5))[0] == 63


# FIGURES
def test_deviation_keeps_the_sign_of_the_worst_in_both_orders():
    assert iref_trim.deviation_pct([20.2e-6, 19.5e-6]) == pytest.approx(-2.5)
    assert iref_trim.deviation_pct([19.5e-6, 20.2e-6]) == pytest.approx(-2.5)
    assert iref_trim.deviation_pct([19.9e-6, 20.6e-6]) == pytest.approx(3.0)
    assert iref_trim.deviation_pct([20.6e-6, 19.9e-6]) == pytest.approx(3.0)


def test_deviation_of_nothing_fails():
    with pytest.raises(iref_trim.BenchDataError):
        iref_trim.deviation_pct([])


def test_steps_of_the_design_are_nominal():
    currents = {code: design()(code) for code in range(64)}
    low, high = iref_trim.step_ratios(currents)
    # one unit is 20 uA / 154, 0.999 of the nominal 0.65%
    assert low == pytest.approx(0.999, abs=1e-3)
    assert high == pytest.approx(0.999, abs=1e-3)


def test_steps_pick_the_extremes_in_both_orders():
    for small, large in ((5, 40), (40, 5)):
        currents = {code: 16e-6 + code * STEP for code in range(64)}
        for code in range(64):
            if code > small:
                currents[code] -= 0.5 * STEP
            if code > large:
                currents[code] += 0.5 * STEP
        low, high = iref_trim.step_ratios(currents)
        assert (low, high) == (pytest.approx(0.5), pytest.approx(1.5))


def test_a_falling_step_reads_negative():
    currents = {code: 16e-6 + code * STEP for code in range(64)}
    currents[32] = currents[30]
    assert iref_trim.step_ratios(currents)[0] == pytest.approx(-1.0)


def test_steps_with_a_code_missing_fail():
    currents = {code: 16e-6 + code * STEP for code in range(63)}
    with pytest.raises(iref_trim.BenchDataError):
        iref_trim.step_ratios(currents)


def test_relative_sigma_known_answer():
    assert iref_trim.relative_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3) / 2.5)


def test_repeated_samples_fail():
    with pytest.raises(iref_trim.BenchDataError, match="repeat"):
        iref_trim.relative_sigma([20e-6, 20e-6, 20.1e-6])
    with pytest.raises(iref_trim.BenchDataError):
        iref_trim.relative_sigma([20e-6])


def test_spare_steps_known_answer():
    # code 0 at 16 uA plus 3 x 1% is 16.48 uA, 27.08 steps below; code 63 at 24.2 uA less 3% is
    # 23.474 uA, 26.72 steps above
    below, above = iref_trim.spare_steps(16e-6, 24.2e-6, 0.01)
    assert below == pytest.approx(27.077, abs=1e-3)
    assert above == pytest.approx(26.723, abs=1e-3)


def test_spare_steps_go_negative_when_an_end_misses():
    # code 0 at 19.5 uA, 3 x 1% puts it at 20.085 uA, above the target
    below, above = iref_trim.spare_steps(19.5e-6, 24e-6, 0.01)
    assert below == pytest.approx(-0.085e-6 / STEP)
    below, above = iref_trim.spare_steps(16e-6, 20.5e-6, 0.01)
    assert above == pytest.approx((20.5e-6 * 0.97 - 20e-6) / STEP)
    assert above < 0 < below


def test_spare_steps_with_the_ends_swapped_read_negative():
    below, above = iref_trim.spare_steps(24e-6, 16e-6, 0.0)
    assert below < 0 and above < 0


# NGSPICE OUTPUT
def test_point_reads_iref():
    lines = (CASES / "iref_point.txt").read_text().splitlines()
    assert iref_trim.point(lines) == pytest.approx(21.943240047e-6)


def test_point_reached_through_the_transient_fallback_fails():
    lines = ["Note: Transient op started", "Note: Transient op finished successfully",
             "iref_a = 2.0e-05", "filter_gap_v = 1.0e-06"]
    with pytest.raises(iref_trim.BenchDataError):
        iref_trim.point(lines)


def test_garbled_point_fails():
    lines = (CASES / "iref_point_garbled.txt").read_text().splitlines()
    with pytest.raises(iref_trim.BenchDataError, match="bad line"):
        iref_trim.point(lines)


def test_false_operating_point_fails():
    lines = (CASES / "iref_point_false.txt").read_text().splitlines()
    with pytest.raises(iref_trim.BenchDataError, match="false"):
        iref_trim.point(lines)


def test_failed_operating_point_fails_on_its_errors_and_its_missing_values():
    lines = (CASES / "iref_point_failed.txt").read_text().splitlines()
    with pytest.raises(iref_trim.BenchDataError, match="Iteration limit"):
        iref_trim.refuse_errors(lines, "run.log")
    with pytest.raises(iref_trim.BenchDataError, match="no value"):
        iref_trim.point(lines)


def test_clean_point_passes_the_error_check():
    lines = (CASES / "iref_point.txt").read_text().splitlines()
    assert iref_trim.refuse_errors(lines, "run.log") == lines


def test_value_printed_twice_fails():
    lines = (CASES / "iref_point.txt").read_text().splitlines()
    with pytest.raises(iref_trim.BenchDataError, match="twice"):
        iref_trim.point(lines + ["iref_a = 1.0e-05"])


# MISMATCH HEADER
def test_mismatch_header_switches_mismatch_on_with_its_seed():
    text = iref_trim.mismatch_header((CASES / "iref_header.spice").read_text(), 17)
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert ".option seed=17 reltol=1e-4" in text.splitlines()
    assert "MC_MM_SWITCH=0" not in text


def test_header_without_the_switch_fails():
    text = (CASES / "iref_header.spice").read_text().replace(".param MC_MM_SWITCH=0\n", "")
    with pytest.raises(iref_trim.BenchDataError):
        iref_trim.mismatch_header(text, 2)


# WHOLE SCRIPT
def test_missing_netlist_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(CASES / "iref_header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "missing.spice"), SIGNOFF_CORNER="tt")
    script = Path(iref_trim.__file__)
    done = subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert " = " not in done.stdout


# NODESETS
def test_node_voltages_keep_nodes_and_leave_out_devices_and_branches():
    voltages = iref_trim.node_voltages((CASES / "iref_nodes.txt").read_text().splitlines())
    assert sorted(voltages) == ["ena", "iref", "sink", "tin0", "vx", "xdut.vgf", "xdut.vgm", "xdut.xiref.gp",
                                "xdut.xiref.vg"]
    assert voltages["xdut.xiref.gp"] == pytest.approx(1.1160325719)


def test_garbled_node_voltage_fails():
    with pytest.raises(iref_trim.BenchDataError, match="bad line"):
        iref_trim.node_voltages((CASES / "iref_nodes_garbled.txt").read_text().splitlines())


def test_node_voltages_without_the_filter_nodes_fail():
    lines = [line for line in (CASES / "iref_nodes.txt").read_text().splitlines() if "vgm" not in line]
    with pytest.raises(iref_trim.BenchDataError, match="xdut.vgm"):
        iref_trim.node_voltages(lines)


def test_node_voltages_of_a_false_point_fail():
    lines = (CASES / "iref_nodes.txt").read_text().replace("xdut.vgm = 6.76", "xdut.vgm = 2.76").splitlines()
    with pytest.raises(iref_trim.BenchDataError, match="false"):
        iref_trim.node_voltages(lines)


def test_nodeset_lines():
    assert iref_trim.nodeset_lines({"vx": 0.685486094, "iref": 0.84}) == \
        ".nodeset v(iref)=0.84\n.nodeset v(vx)=0.685486094\n"


def test_deck_includes_the_nodesets_last():
    lines = iref_trim.deck("header.spice", "cells.spice", "nodes.inc").splitlines()
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert lines[-2:] == [".include nodes.inc", ".end"]
    assert ".include nodes.inc" not in iref_trim.deck("header.spice", "cells.spice")
