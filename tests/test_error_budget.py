import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# pytest.approx allows 1e-12 absolute by default, which would pass any noise power in A^2, so
# such checks set abs=0
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import error_budget  # noqa: E402

CASE = ROOT / "tests" / "cases" / "budget_run"
FREQUENCY = 10 ** (3 + np.arange(81) / 20)  # the noise bench's grid, 1 kHz to 10 MHz


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


@pytest.fixture
def run(tmp_path):
    # the sample logs are kept as run.txt, and take signoff's name run.log in the copy
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    for log in folder.glob("spec/mismatch/*/run.txt"):
        log.rename(log.with_name("run.log"))
    return folder


def fails(folder, capsys, message):
    assert error_budget.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


# NOISE IN THE BAND
def test_white_noise_direct_and_folded():
    # 10 pA/sqrt(Hz): 1e-22 A^2/Hz over 99 kHz direct and 100 kHz folded
    direct, folded = error_budget.inband_noise(FREQUENCY, np.full(FREQUENCY.size, 1e-11))
    assert direct == pytest.approx(9.9e-18, rel=1e-9, abs=0)
    assert folded == pytest.approx(1.0e-17, rel=1e-9, abs=0)


def test_flicker_noise_direct_and_folded():
    # density squared 1e-18 / f: 1e-18 ln(100) direct, 1e-18 ln(10 / 9.9) folded
    direct, folded = error_budget.inband_noise(FREQUENCY, np.sqrt(1e-18 / FREQUENCY))
    assert direct == pytest.approx(4.6051702e-18, rel=1e-6, abs=0)
    assert folded == pytest.approx(1.0050336e-20, rel=1e-6, abs=0)


def test_band_outside_spectrum_fails():
    density = np.full(FREQUENCY.size, 1e-11)
    with pytest.raises(error_budget.BudgetError):
        error_budget.band_power(FREQUENCY, density, 9.9e6, 10.1e6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_spectrum_in_both_orders(order):
    quiet = ("tt temp=-20, output 2", FREQUENCY, np.full(FREQUENCY.size, 1e-11))
    loud = ("ff temp=85, output 3", FREQUENCY, np.full(FREQUENCY.size, 2e-11))
    label, direct, folded = error_budget.worst_noise([quiet, loud][::order])
    assert label == "ff temp=85, output 3"
    assert (direct, folded) == (pytest.approx(3.96e-17, rel=1e-9, abs=0), pytest.approx(4e-17, rel=1e-9, abs=0))


# TRANSIMPEDANCE
def test_transimpedance_error_and_range_loss():
    assert error_budget.transimpedance_error(0.05) == pytest.approx(-0.04761905, rel=1e-6)
    assert error_budget.transimpedance_error(-0.04) == pytest.approx(0.04166667, rel=1e-6)
    # Zmax / Zmin = 1.05 / 0.96
    assert error_budget.range_loss_bits(-0.04, 0.05) == pytest.approx(0.1292830, rel=1e-6)
    with pytest.raises(error_budget.BudgetError):
        error_budget.range_loss_bits(0.05, -0.04)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corners_in_both_orders(order):
    pairs = [("tt", 1.0), ("ff", -2.0), ("ss", 3.0), ("fs", -0.5)][::order]
    low, high = error_budget.extremes(pairs)
    assert low == ("ff", -2.0)
    assert high == ("ss", 3.0)


def test_mismatch_spread_uses_sample_sigma():
    low, high = error_budget.mismatch_spread(np.array([1.0, -1.0, 0.0, 4.0]))
    # mean 1, sample sigma sqrt(14 / 3)
    assert (low, high) == (pytest.approx(1 - 6.4807407), pytest.approx(1 + 6.4807407))


# MODULATOR
def test_quantisation_noise_of_unit_step():
    # (2 sin(pi x))^4 = 6 - 8 cos(2 pi x) + 2 cos(4 pi x), integrated to x = 0.01 and doubled, over 12
    assert error_budget.quantisation_power(1.0, 50) == pytest.approx(5.1927105e-9, rel=1e-7, abs=0)
    # pi^4 / (12 x 5 x 50^5) = 5.1951515e-9 takes sin(x) as x and reads 0.047% high
    assert error_budget.quantisation_power(1.0, 50) / 5.1951515e-9 == pytest.approx(0.99953, abs=1e-5)
    # textbook full scale, amplitude equal to the step: 79.84 dB
    sqnr = 10 * math.log10(0.5 / error_budget.quantisation_power(1.0, 50))
    assert sqnr == pytest.approx(79.8358, abs=1e-3)


def test_ideal_modulator_at_largest_stable_input():
    # levels at the reference, step twice the reference, sine at -6 dB of it: 79.836 - 12.021 dB
    peak = error_budget.STABLE_FRACTION * error_budget.REFERENCE_V / error_budget.HIGH_GAIN_OHM
    result = error_budget.budget(peak, 0.0, 0.0, 0.0)
    assert result["snr_db"] == pytest.approx(67.8152, abs=1e-3)
    assert result["noise_cost"] == pytest.approx(0.0, abs=1e-12)


# WHOLE RUN
def test_case_run_known_answers(run, capsys):
    assert error_budget.main([str(run)]) == 0
    out = capsys.readouterr().out
    found = figures(out)
    # corners +3 and -2, mismatch 0 plus and minus 3 x 1
    assert found["gmr_die_high_pct"] == pytest.approx(6.0)
    assert found["gmr_die_low_pct"] == pytest.approx(-5.0)
    assert found["range_loss_bits"] == pytest.approx(0.158065, rel=1e-4)
    # step 1.8 V / 13.3 kOhm
    assert found["quantisation_noise_na"] == pytest.approx(9.75255, rel=1e-4)
    # 30 pA/sqrt(Hz) at ff, 85 C, output 3: over 99 kHz and 100 kHz
    assert found["bias_noise_direct_na"] == pytest.approx(9.43928, rel=1e-4)
    assert found["bias_noise_folded_na"] == pytest.approx(9.48683, rel=1e-4)
    assert found["bias_noise_inband_na"] == pytest.approx(13.3828, rel=1e-4)
    # 23.9815 uA rms against 16.559 nA rms
    assert found["snr_db"] == pytest.approx(63.2166, abs=1e-3)
    assert found["enob_bits"] == pytest.approx(10.2087 - 0.15806, abs=1e-3)
    assert found["enob_margin_bits"] == pytest.approx(10.2087 - 0.15806 - 6.1, abs=1e-3)
    assert found["bias_enob_cost_bits"] == pytest.approx(0.0015822 + 0.158065, rel=1e-4)
    assert "ff temp=85, output 3" in out
    assert "bias_core extracted, bias_mirror schematic" in out


def test_full_scale_option_scales_the_signal(run, capsys):
    assert error_budget.main([str(run), "--full-scale-ua", "20"]) == 0
    out = capsys.readouterr().out
    assert "14.142 uA rms" in out


# MISSING AND GARBLED INPUT
def test_missing_values_file_fails(run, capsys):
    (run / "spec" / "values.csv").unlink()
    fails(run, capsys, "values.csv")


def test_missing_spectrum_fails(run, capsys):
    (run / "spec" / "noise" / "ff_temp_85" / "noise_spectrum3.txt").unlink()
    fails(run, capsys, "noise_spectrum3.txt")


def test_missing_mismatch_samples_fail(run, capsys):
    shutil.rmtree(run / "spec" / "mismatch")
    fails(run, capsys, "no mismatch samples")


def test_missing_spread_row_fails(run, capsys):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("gmr_spread,", "gmr_other,"))
    fails(run, capsys, "no row gmr_spread")


def test_missing_sample_figure_fails(run, capsys):
    log = run / "spec" / "mismatch" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("gmr_dev_pct", "gmr_other"))
    fails(run, capsys, "no gmr_dev_pct")


def test_garbled_spectrum_line_fails(run, capsys):
    path = run / "spec" / "noise" / "tt_temp_-20" / "noise_spectrum1.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-11", "e-1x")
    path.write_text("\n".join(lines) + "\n")
    fails(run, capsys, "noise_spectrum1.txt:41: bad line")


def test_short_spectrum_fails(run, capsys):
    path = run / "spec" / "noise" / "tt_temp_-20" / "noise_spectrum4.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:70]) + "\n")
    fails(run, capsys, "not 1 kHz to 10 MHz")


def test_garbled_value_fails(run, capsys):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("3.0,%", "3.0x,%"))
    fails(run, capsys, "bad value '3.0x'")


def test_command_exits_non_zero_on_missing_folder(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "tools" / "error_budget.py"), str(tmp_path / "none")],
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "error_budget.py: cannot read" in result.stderr
