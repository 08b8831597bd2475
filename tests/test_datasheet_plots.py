import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_plots as plots  # noqa: E402
from datasheet_plots import PlotDataError  # noqa: E402


def write_run(folder, name, title, log):
    run = folder / "spec" / "main" / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"{title}\n.include cells.spice\n")
    (run / "run.log").write_text(log)
    return run


# LOG READER
def test_figures_in_printed_order():
    figures = plots.read_figures(CASES / "plots_main_log.txt", ["gmr_dev_pct", "iout1_ua", "f_filter"])
    assert figures["gmr_dev_pct"] == [-0.176732, 0.0604, -0.241, -0.104]
    assert figures["iout1_ua"] == [20.0448]
    assert figures["f_filter"] == [1422.095]


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "plots_main_log.txt").read_text().replace("iout1_ua = 20.0448", "iout1_ua = 20.0448 uA"))
    with pytest.raises(PlotDataError):
        plots.read_figures(log, ["iout1_ua"])


def test_missing_figure_fails():
    with pytest.raises(PlotDataError):
        plots.read_figures(CASES / "plots_main_log.txt", ["iout1_ua", "rf_c_us"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(PlotDataError):
        plots.read_figures(tmp_path / "run.log", ["iout1_ua"])


# RUN TITLE READER
def test_run_point_from_title():
    assert plots.read_run_point(CASES / "plots_run.sp") == ("ss", 1.98, -20.0)


def test_garbled_title_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at ss, 1.98, -20 C\n")
    with pytest.raises(PlotDataError):
        plots.read_run_point(deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(PlotDataError):
        plots.read_run_point(tmp_path / "run.sp")


# SPECTRUM READER
def test_spectrum_columns():
    frequency, density = plots.read_spectrum(CASES / "plots_spectrum.txt")
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert list(density) == [4e-11, 2e-11, 1e-11]


def test_garbled_spectrum_fails():
    with pytest.raises(PlotDataError):
        plots.read_spectrum(CASES / "plots_spectrum_garbled.txt")


@pytest.mark.parametrize("rows", [
    "1e3 4e-11 0\n1e4 2e-11 0\n",  # complex vector
    "1e4 4e-11\n1e3 2e-11\n",  # frequency falling
    "1e3 4e-11\n",  # one row
    "",
])
def test_malformed_spectrum_fails(tmp_path, rows):
    path = tmp_path / "noise_spectrum1.txt"
    path.write_text(rows)
    with pytest.raises(PlotDataError):
        plots.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(PlotDataError):
        plots.read_spectrum(tmp_path / "noise_spectrum1.txt")


# NETLIST SOURCES
def test_sources_extracted_and_schematic(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ("bias_core.spice", "bias_filter.spice", "bias_mirror.schematic.spice"):
        (tmp_path / "netlists" / name).write_text("")
    assert plots.read_sources(tmp_path) == "bias_core, bias_filter extracted; bias_mirror schematic"


def test_sources_all_schematic(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ("bias_core.schematic.spice", "bias_mirror.schematic.spice"):
        (tmp_path / "netlists" / name).write_text("")
    assert plots.read_sources(tmp_path) == "schematic"


def test_no_netlists_fails(tmp_path):
    with pytest.raises(PlotDataError):
        plots.read_sources(tmp_path)


# CORNER SUPPLIES
def test_corner_supplies_with_include():
    supplies = plots.read_corner_supplies(CASES / "plots_config.toml")
    assert supplies == {"tt": 1.8, "ss": 1.62, "ff": 1.98, "fs": 1.62}
    assert list(supplies) == ["tt", "ss", "ff", "fs"]


def test_corner_without_supply_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(PlotDataError):
        plots.read_corner_supplies(config)


def test_garbled_config_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]\nname = "tt"\n')
    with pytest.raises(PlotDataError):
        plots.read_corner_supplies(config)


def test_missing_include_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('include = "tests/cases/plots_none.toml"\n')
    with pytest.raises(PlotDataError):
        plots.read_corner_supplies(config)


# SERIES FROM RUN FOLDERS
def runs_at_two_supplies(folder):
    # temperatures written out of order, and the other supply with other values
    for temp, low, high in ((85, 1.7, 2.1), (-20, 0.9, 1.6), (27, 0.4, 0.9)):
        for vdd, value in ((1.62, low), (1.98, high)):
            write_run(folder, f"ss_temp_{temp}_vdd_{vdd}", f"* run at ss, {vdd} V, {temp} C, res high, cap high",
                      f"gmr_dev_pct = {value}\ngmr_dev_pct = 9.9\n")
    return plots.collect_runs(folder, "main")


def test_temperature_series_at_low_supply(tmp_path):
    temperatures, values = plots.temperature_series(runs_at_two_supplies(tmp_path), "ss", 1.62, "gmr_dev_pct")
    assert list(temperatures) == [-20, 27, 85]
    assert list(values) == [0.9, 0.4, 1.7]


def test_temperature_series_at_high_supply(tmp_path):
    temperatures, values = plots.temperature_series(runs_at_two_supplies(tmp_path), "ss", 1.98, "gmr_dev_pct")
    assert list(temperatures) == [-20, 27, 85]
    assert list(values) == [1.6, 0.9, 2.1]


def test_corner_without_runs_fails(tmp_path):
    with pytest.raises(PlotDataError):
        plots.temperature_series(runs_at_two_supplies(tmp_path), "ff", 1.98, "gmr_dev_pct")


def test_run_without_log_fails(tmp_path):
    runs = runs_at_two_supplies(tmp_path)
    (runs[("ss", 1.62, 27)] / "run.log").unlink()
    with pytest.raises(PlotDataError):
        plots.temperature_series(runs, "ss", 1.62, "gmr_dev_pct")


def test_supply_series_sorted(tmp_path):
    for vdd, value in ((1.98, 20.09), (1.62, 19.99), (1.8, 20.04)):
        write_run(tmp_path, f"tt_temp_27_vdd_{vdd}", f"* run at tt, {vdd} V, 27 C", f"iout1_ua = {value}\n")
    supplies, values = plots.supply_series(plots.collect_runs(tmp_path, "main"), "iout1_ua")
    assert list(supplies) == [1.62, 1.8, 1.98]
    assert list(values) == [19.99, 20.04, 20.09]


def test_supply_series_of_two_temperatures_fails(tmp_path):
    write_run(tmp_path, "a", "* run at tt, 1.62 V, 27 C", "iout1_ua = 20\n")
    write_run(tmp_path, "b", "* run at tt, 1.98 V, 85 C", "iout1_ua = 22\n")
    with pytest.raises(PlotDataError):
        plots.supply_series(plots.collect_runs(tmp_path, "main"), "iout1_ua")


def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(PlotDataError):
        plots.collect_runs(tmp_path, "main")


# START-UP AND MISMATCH THROUGH THE BENCH READERS
def test_startup_without_waves_fails(tmp_path):
    (tmp_path / "finals.txt").write_text("final_a = 2e-05\nt0_s = 9e-07\n")
    with pytest.raises(PlotDataError):
        plots.read_startup(tmp_path)


def test_mismatch_samples_in_seed_order(tmp_path):
    for index, gmr in ((1, 1.5), (2, -0.5), (10, 2.5)):
        sample = tmp_path / "spec" / "mismatch" / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"delta_pct = 0.1\ngmr_dev_pct = {gmr}\n")
    samples = plots.read_mismatch(tmp_path)
    assert [sample["gmr_dev_pct"] for sample in samples] == [1.5, -0.5, 2.5]


def test_mismatch_garbled_sample_fails(tmp_path):
    for index in (1, 2):
        sample = tmp_path / "spec" / "mismatch" / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text("delta_pct = 0.1\ngmr_dev_pct = 1.2.3\n")
    with pytest.raises(PlotDataError):
        plots.read_mismatch(tmp_path)


def test_no_mismatch_samples_fails(tmp_path):
    with pytest.raises(PlotDataError):
        plots.read_mismatch(tmp_path)


# COMPUTED FIGURES
def test_filter_pole_of_100_us():
    assert plots.filter_pole_hz(100.0) == pytest.approx(1591.55, rel=1e-5)


def test_rms_of_flat_spectrum():
    frequency = np.linspace(1.0, 1e6 + 1.0, 101)
    density = np.full_like(frequency, 1e-12)
    assert plots.integrated_rms_na(frequency, density) == pytest.approx(1.0, rel=1e-9)


def test_rms_of_falling_spectrum():
    # density 1e-9 / f from 1 kHz to 10 kHz: mean square 1e-18 * (1/1e3 - 1/1e4)
    frequency = np.geomspace(1e3, 1e4, 2001)
    expected = 1e9 * math.sqrt(1e-18 * (1e-3 - 1e-4))
    assert plots.integrated_rms_na(frequency, 1e-9 / frequency) == pytest.approx(expected, rel=1e-5)


def test_rms_check_passes_and_fails():
    frequency = np.linspace(1.0, 1e6 + 1.0, 101)
    density = np.full_like(frequency, 1e-12)
    assert plots.check_rms(frequency, density, 1.01) == pytest.approx(1.0)
    with pytest.raises(PlotDataError):
        plots.check_rms(frequency, density, 2.0)
    with pytest.raises(PlotDataError):
        plots.check_rms(frequency, density, 0.5)


# COMMAND LINE
def test_missing_runs_exit_non_zero(tmp_path):
    assert plots.main(["datasheet_plots.py", str(CASES / "plots_config.toml"), str(tmp_path), str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.png"))


def test_wrong_arguments_exit_non_zero():
    assert plots.main(["datasheet_plots.py"]) != 0
