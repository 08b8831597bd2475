import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import saturation  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "saturation_cells.spice").read_text()
TOP = (CASES / "saturation_top.spice").read_text()


# NETLIST
def test_finds_every_judged_mos_and_no_other():
    found = {path: (model, nets) for path, model, nets in saturation.devices(CELLS, TOP)}
    assert sorted(found) == ["xcore.x0", "xcore.x1", "xmirror.xc1", "xmirror.xc2", "xmirror.xm1", "xmirror.xo1_1",
                           "xmirror.xo2_1"]
    assert found["xcore.x1"] == ("sky130_fd_pr__pfet_01v8_lvt", ["VBP", "VBP", "VDD", "VDD"])


def test_power_down_switch_left_out_by_its_gate():
    found = [path for path, _, _ in saturation.devices(CELLS, TOP)]
    assert "xcore.xpbn" not in found and "xcore.x4" not in found


def test_switch_name_on_another_gate_fails():
    with pytest.raises(saturation.BenchDataError, match="xpbn"):
        saturation.devices(CELLS.replace("XPBN VBN ENAB", "XPBN VBN VBP"), TOP)


def test_missing_judged_block_fails():
    without_mirror = CELLS.replace(".subckt bias_mirror", ".subckt bias_other")
    with pytest.raises(saturation.BenchDataError):
        saturation.devices(without_mirror, TOP)


def test_missing_top_cell_fails():
    with pytest.raises(saturation.BenchDataError):
        saturation.devices(CELLS, TOP.replace("bias_open", "bias_shut"))


def test_probe_names_the_inner_device():
    assert saturation.probe("xcore.x0", "sky130_fd_pr__nfet_01v8_lvt", "vds") == \
        "@m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8_lvt[vds]"


def test_deck_probes_both_devices_of_every_replica():
    deck = saturation.deck("header.spice", "netlist.spice", [])
    echoed = sorted(line.split()[2] for line in deck.splitlines() if line.startswith('echo "sat '))
    assert echoed == [f"xr{out}.{device}" for out in range(1, 5) for device in ("xn", "xp")]
    assert "@m.xr4.xp.msky130_fd_pr__pfet_01v8_lvt[vds]" in deck
    assert "@m.xr4.xn.msky130_fd_pr__nfet_01v8_lvt[vdsat]" in deck


# MARGINS
def test_margin_against_vdsat_in_strong_inversion():
    assert saturation.margin_mv(0.300, 0.150, 27.0) == pytest.approx(150.0)


def test_margin_against_four_kt_over_q_in_weak_inversion():
    # 4 kT/q is 103.5 mV at 27 C and 87.3 mV at -20 C
    assert saturation.margin_mv(0.200, 0.040, 27.0) == pytest.approx(96.53, abs=0.05)
    assert saturation.margin_mv(0.200, 0.040, -20.0) == pytest.approx(112.74, abs=0.05)


def test_swapped_drain_and_source_read_alike():
    assert saturation.margin_mv(-0.300, 0.150, 27.0) == pytest.approx(150.0)


def test_triode_reads_negative():
    assert saturation.margin_mv(0.020, 0.150, 27.0) == pytest.approx(-130.0)


def test_worst_in_both_orders():
    assert saturation.worst({"a": 12.0, "b": 80.0}) == ("a", 12.0)
    assert saturation.worst({"b": 80.0, "a": 12.0}) == ("a", 12.0)


# OUTPUT
def test_reads_each_device():
    values = saturation.read_output("x\nsat xcore.x0 1.5e-01 4.0e-02\nsat xs1.xc 0.2 0.09\n", ["xcore.x0", "xs1.xc"])
    assert values == {"xcore.x0": (0.15, 0.04), "xs1.xc": (0.2, 0.09)}


def test_missing_device_fails():
    with pytest.raises(saturation.BenchDataError):
        saturation.read_output("sat xcore.x0 0.15 0.04\n", ["xcore.x0", "xs1.xc"])


def test_garbled_value_fails():
    with pytest.raises(saturation.BenchDataError):
        saturation.read_output("sat xcore.x0 0.15 4.0e-0x\n", ["xcore.x0"])
