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
    assert sorted(found) == ["xcore.x0", "xcore.x1", "xiref.xnb_1", "xiref.xnoc", "xiref.xnt0_1", "xiref.xnt1_1",
                             "xiref.xnt1_2", "xmirror.xc1", "xmirror.xc2", "xmirror.xm1", "xmirror.xo1_1",
                             "xmirror.xo2_1"]
    assert found["xcore.x1"] == ("sky130_fd_pr__pfet_01v8_lvt", ["VBP", "VBP", "VDD", "VDD"])


def test_power_down_switch_left_out_by_its_gate():
    found = [path for path, _, _ in saturation.devices(CELLS, TOP)]
    assert "xcore.xpbn" not in found and "xcore.x4" not in found


def test_switch_name_on_another_gate_fails():
    with pytest.raises(saturation.BenchDataError, match="xpbn"):
        saturation.devices(CELLS.replace("XPBN VBN ENAB", "XPBN VBN VBP"), TOP)
    with pytest.raises(saturation.BenchDataError, match="xns0"):
        saturation.devices(CELLS.replace("XNS0 nt0 TRIM0", "XNS0 nt0 SUM"), TOP)


def test_reference_switches_left_out_by_their_gates():
    found = [path for path, _, _ in saturation.devices(CELLS, TOP)]
    assert not {"xiref.xnbs", "xiref.xns0", "xiref.x7", "xiref.xss"} & set(found)


# TRIM GROUPS
def test_each_trim_switch_owns_the_units_on_its_net():
    groups = saturation.trim_groups(CELLS, TOP)
    assert groups == {"xiref.xns0": ("sky130_fd_pr__nfet_01v8", ["xiref.xnt0_1"]),
                      "xiref.x7": ("sky130_fd_pr__nfet_01v8", ["xiref.xnt1_1", "xiref.xnt1_2"])}


def test_trim_switches_without_a_shared_net_fail():
    with pytest.raises(saturation.BenchDataError, match="share"):
        saturation.trim_groups(CELLS.replace("X7 nsw TRIM1 nt1", "X7 nsx TRIM1 nt1"), TOP)


def test_trim_switch_without_units_fails():
    cells = CELLS.replace("XNT0_1 nt0 SUM", "XNT0_1 nt9 SUM")
    with pytest.raises(saturation.BenchDataError, match="no units"):
        saturation.trim_groups(cells, TOP)


@pytest.mark.parametrize("gates, off", [
    ({"xiref.xns0": (1.62, 0.48), "xiref.x7": (-0.15, 0.48)}, {"xiref.xnt1_1", "xiref.xnt1_2"}),
    ({"xiref.xns0": (-0.15, 0.48), "xiref.x7": (1.62, 0.48)}, {"xiref.xnt0_1"}),
])
def test_units_of_a_switch_that_is_off_are_left_out(gates, off):
    assert saturation.switched_off(saturation.trim_groups(CELLS, TOP), gates) == off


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


def test_deck_probes_every_trim_switch():
    deck = saturation.deck("header.spice", "netlist.spice", [], [("xiref.x7", "sky130_fd_pr__nfet_01v8")])
    assert "@m.xdut.xiref.x7.msky130_fd_pr__nfet_01v8[vgs]" in deck
    assert "@m.xdut.xiref.x7.msky130_fd_pr__nfet_01v8[vth]" in deck
    assert 'echo "gate xiref.x7 $&vgs $&vth"' in deck


def test_reads_each_switch_gate():
    text = "sat xcore.x0 0.15 0.04\ngate xiref.x7 1.6 0.47\n"
    assert saturation.read_output(text, ["xiref.x7"], "gate") == {"xiref.x7": (1.6, 0.47)}


def test_missing_switch_gate_fails():
    with pytest.raises(saturation.BenchDataError):
        saturation.read_output("sat xiref.x7 1.6 0.47\n", ["xiref.x7"], "gate")


def test_missing_device_fails():
    with pytest.raises(saturation.BenchDataError):
        saturation.read_output("sat xcore.x0 0.15 0.04\n", ["xcore.x0", "xs1.xc"])


def test_garbled_value_fails():
    with pytest.raises(saturation.BenchDataError):
        saturation.read_output("sat xcore.x0 0.15 4.0e-0x\n", ["xcore.x0"])
