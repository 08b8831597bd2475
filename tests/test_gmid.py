import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("gmid", ROOT / "tools" / "gmid.py")
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)

# IDEAL EKV DEVICE
SLOPE = 1.3
ISPEC = 1.0e-6
WIDTH = 10.0
THRESHOLD = 0.45
TEMP_C = 27.0
UT = gmid.thermal_voltage(TEMP_C)


def ekv_table():
    charge = np.logspace(-6, 2.5, 600)
    ic = charge**2 + charge
    current = ISPEC * ic
    gm_id = 1.0 / (SLOPE * UT * (1.0 + charge))
    return {
        "vgs_v": THRESHOLD + SLOPE * UT * (2.0 * charge + np.log(charge)),
        "id_a": current,
        "id_per_w_a_per_um": current / WIDTH,
        "gm_id_per_v": gm_id,
        "vdsat_v": 2.0 * UT * (1.0 + charge),
        "vth_v": np.full_like(charge, THRESHOLD),
        "ic": ic,
        "gm_a_per_v": gm_id * current,
        "gds_a_per_v": current / 20.0,
        "cgg_f": np.full_like(charge, 1e-14),
    }


def expected_at_gm_id(value):
    charge = 1.0 / (value * SLOPE * UT) - 1.0
    ic = charge**2 + charge
    vgs = THRESHOLD + SLOPE * UT * (2.0 * charge + math.log(charge))
    return ic, ISPEC * ic / WIDTH, vgs


# EKV FIT
def test_ekv_fit_recovers_slope_and_specific_current():
    table = ekv_table()
    slope, ispec = gmid.ekv_fit(table["id_a"], table["gm_id_per_v"], TEMP_C)
    assert slope == pytest.approx(SLOPE, rel=1e-3)
    assert ispec == pytest.approx(ISPEC, rel=0.01)


def test_ekv_fit_needs_a_plateau():
    table = ekv_table()
    strong = table["ic"] > 1.0
    with pytest.raises(gmid.GmidError):
        gmid.ekv_fit(table["id_a"][strong], table["gm_id_per_v"][strong], TEMP_C)


def test_ekv_fit_needs_the_half_point():
    table = ekv_table()
    weak = table["ic"] < 0.5
    with pytest.raises(gmid.GmidError):
        gmid.ekv_fit(table["id_a"][weak], table["gm_id_per_v"][weak], TEMP_C)


# LOOKUP
@pytest.mark.parametrize("value", [25.0, 15.0, 8.0])
def test_lookup_by_gm_id(value):
    row = gmid.lookup(ekv_table(), "gm_id_per_v", value)
    ic, density, vgs = expected_at_gm_id(value)
    assert row["gm_id_per_v"] == value
    assert row["ic"] == pytest.approx(ic, rel=0.01)
    assert row["id_per_w_a_per_um"] == pytest.approx(density, rel=0.01)
    assert row["vgs_v"] == pytest.approx(vgs, abs=1e-3)


def test_lookup_by_current_density():
    ic, density, vgs = expected_at_gm_id(15.0)
    row = gmid.lookup(ekv_table(), "id_per_w_a_per_um", density)
    assert row["gm_id_per_v"] == pytest.approx(15.0, rel=0.005)
    assert row["ic"] == pytest.approx(ic, rel=0.01)
    assert row["vgs_v"] == pytest.approx(vgs, abs=1e-3)


def test_lookup_outside_the_table_raises():
    with pytest.raises(gmid.GmidError):
        gmid.lookup(ekv_table(), "gm_id_per_v", 60.0)
    with pytest.raises(gmid.GmidError):
        gmid.lookup(ekv_table(), "id_per_w_a_per_um", 1.0)


def test_lookup_takes_the_strong_inversion_crossing():
    # A subthreshold hump crosses 20 three times, and only the last one is wanted.
    values = np.array([30.0, 25.0, 19.0, 21.0, 20.5, 18.0, 10.0])
    index, fraction = gmid.last_crossing(values, 20.0)
    assert index == 4
    assert fraction == pytest.approx(0.2)


# TABLE FILES
def test_table_round_trip(tmp_path):
    table = ekv_table()
    path = tmp_path / "ideal.csv"
    gmid.write_table(path, table)
    back = gmid.read_table(path)
    for name in gmid.COLUMNS:
        assert np.allclose(back[name], table[name], rtol=1e-6)


def test_table_path_names():
    path = gmid.table_path("build/gmid", "sky130_fd_pr__pfet_01v8_lvt", "ss", 0.35)
    assert path.name == "sky130_fd_pr__pfet_01v8_lvt_ss_L0.35.csv"
    assert gmid.table_path("x", "sky130_fd_pr__nfet_01v8", "tt", 1.0).name.endswith("_L1.csv")


@pytest.mark.parametrize("name", ["gmid_garbled.csv", "gmid_short_row.csv", "gmid_wrong_header.csv"])
def test_bad_table_raises(name):
    with pytest.raises(gmid.GmidError):
        gmid.read_table(CASES / name)


def test_missing_table_raises(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.read_table(tmp_path / "absent.csv")


def test_empty_table_raises(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("")
    with pytest.raises(gmid.GmidError):
        gmid.read_table(path)


# SIMULATOR OUTPUT
WRDATA_NAMES = ["@m.xm1.msky130_fd_pr__pfet_01v8[id]", "@m.xm1.msky130_fd_pr__pfet_01v8[gm]"]


def test_wrdata_parses():
    columns = gmid.parse_wrdata((CASES / "gmid_wrdata.txt").read_text(), WRDATA_NAMES, 3, "case")
    assert np.allclose(columns["scale"], [0.0, -0.005, -0.01])
    assert columns[WRDATA_NAMES[1]][2] == pytest.approx(4.6861595e-20)


def test_wrdata_row_count_must_match():
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata((CASES / "gmid_wrdata.txt").read_text(), WRDATA_NAMES, 361, "case")


def test_wrdata_missing_vector_raises():
    names = WRDATA_NAMES + ["@m.xm1.msky130_fd_pr__pfet_01v8[vdsat]"]
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata((CASES / "gmid_wrdata.txt").read_text(), names, 3, "case")


def test_wrdata_empty_raises():
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata("", WRDATA_NAMES, 3, "case")


# SWEEP FAILURES
def test_missing_ngspice_raises(monkeypatch):
    monkeypatch.setattr(gmid.shutil, "which", lambda name: None)
    with pytest.raises(gmid.GmidError, match="ngspice"):
        gmid.run_ngspice("* deck\n.end\n", ["out.txt"], "case")


def test_failed_sweep_writes_nothing(tmp_path, monkeypatch):
    library = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(gmid.shutil, "which", lambda name: "/bin/true")

    def sweep_device(device, corner, library):
        if corner == "ss":
            raise gmid.GmidError("simulated failure")
        table, slope, ispec = ekv_table(), SLOPE, ISPEC
        return {length: (table, slope, ispec) for length in gmid.DEVICES[device]}

    monkeypatch.setattr(gmid, "sweep_device", sweep_device)
    out = tmp_path / "tables"
    assert gmid.main(["sweep", "--out", str(out)]) == 1
    assert not out.exists()
