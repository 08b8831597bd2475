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
FREQUENCY = 10 ** (np.arange(187) / 20)  # the noise bench's wide grid, 1 Hz to 2 GHz


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


@pytest.fixture
def run(tmp_path):
    # the logs are kept as run.txt, and take signoff's name run.log in the copy
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    for log in folder.glob("spec/*/*/run.txt"):
        log.rename(log.with_name("run.log"))
    return folder


def fails(folder, capsys, message):
    assert error_budget.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


# NOISE IN THE BAND
def test_white_noise_direct_and_folded():
    # 10 pA/sqrt(Hz), 1e-22 A^2/Hz: 1 Hz to 100 kHz direct. Up to 100 MHz the images at 10 to 90 MHz
    # fold 200 kHz each and the one at 100 MHz only its lower 100 kHz
    direct, folded = error_budget.inband_noise(FREQUENCY, np.full(FREQUENCY.size, 1e-11), 100e6)
    assert direct == pytest.approx(1e-22 * (1e5 - 1), rel=1e-9, abs=0)
    assert folded == pytest.approx(1e-22 * 1.9e6, rel=1e-9, abs=0)


def test_white_noise_folded_up_to_the_channel_bandwidth():
    # 156 whole images and half of the one at 1.57 GHz
    _, folded = error_budget.inband_noise(FREQUENCY, np.full(FREQUENCY.size, 1e-11))
    assert error_budget.CHANNEL_BANDWIDTH_HZ == 1.57e9
    assert folded == pytest.approx(1e-22 * 3.13e7, rel=1e-9, abs=0)


@pytest.mark.parametrize("bandwidth, count", [(9.85e6, 0), (9.95e6, 1), (10.05e6, 1), (100e6, 10), (1.57e9, 157)])
def test_images_of_the_clock(bandwidth, count):
    bands = error_budget.images(bandwidth)
    assert len(bands) == count
    if bands:
        assert bands[0][0] == pytest.approx(9.9e6)
        assert bands[-1][1] == pytest.approx(min(count * 10e6 + 1e5, bandwidth))


def test_bandwidth_inside_the_band_fails():
    with pytest.raises(error_budget.BudgetError):
        error_budget.images(50e3)


def test_flicker_noise_read_from_one_hertz():
    # density squared 1e-18 / f: 1e-18 ln(1e5) direct, where a spectrum read from 1 kHz gives ln(100);
    # folded 1e-18 ln((k + 0.01) / (k - 0.01)) summed over the ten images up to 100 MHz, less the upper
    # half of the tenth
    direct, folded = error_budget.inband_noise(FREQUENCY, np.sqrt(1e-18 / FREQUENCY), 100e6)
    assert direct == pytest.approx(1e-18 * math.log(1e5), rel=1e-6, abs=0)
    expected = sum(math.log((k + 0.01) / (k - 0.01)) for k in range(1, 10)) + math.log(10 / 9.99)
    assert folded == pytest.approx(1e-18 * expected, rel=1e-6, abs=0)


def test_band_outside_spectrum_fails():
    density = np.full(FREQUENCY.size, 1e-11)
    with pytest.raises(error_budget.BudgetError):
        error_budget.band_power(FREQUENCY, density, 1.9e9, 2.1e9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_spectrum_in_both_orders(order):
    quiet = ("tt temp=-20, output 2", FREQUENCY, np.full(FREQUENCY.size, 1e-11))
    loud = ("ff temp=85, output 3", FREQUENCY, np.full(FREQUENCY.size, 2e-11))
    label, direct, folded = error_budget.worst_noise([quiet, loud][::order], 10.1e6)
    assert label == "ff temp=85, output 3"
    assert (direct, folded) == (pytest.approx(4e-22 * (1e5 - 1), rel=1e-9, abs=0),
                                pytest.approx(4e-22 * 2e5, rel=1e-9, abs=0))


# TRANSIMPEDANCE
def test_transimpedance_error_and_range_loss():
    assert error_budget.transimpedance_error(0.05) == pytest.approx(-0.04761905, rel=1e-6)
    assert error_budget.transimpedance_error(-0.04) == pytest.approx(0.04166667, rel=1e-6)
    # Zmax / Zmin = 1.05 / 0.96
    assert error_budget.range_loss_bits(-0.04, 0.05) == pytest.approx(0.1292830, rel=1e-6)
    with pytest.raises(error_budget.BudgetError):
        error_budget.range_loss_bits(0.05, -0.04)


@pytest.mark.parametrize("order", [1, -1])
def test_die_transimpedance_in_ohms(order):
    # RS 4000 and 6000 ohm with gm R 3.6 and 3.8: 1111.1 and 1578.9 ohm, and no mismatch spread
    corners = [("ff", 4000 / 3.6), ("tt", 1250.0), ("ss", 6000 / 3.8)][::order]
    lowest, highest = error_budget.die_transimpedance(corners, [1250.0, 1250.0], 1250.0)
    assert (lowest, highest) == (pytest.approx(1111.111, rel=1e-6), pytest.approx(1578.947, rel=1e-6))
    # log2(1578.947 / 1111.111) = 0.5070, where RS times gm R would give log2(22800 / 14400) = 0.6630
    assert error_budget.ohm_range_loss_bits(lowest, highest) == pytest.approx(0.506960, abs=1e-5)


def test_die_transimpedance_moves_with_mismatch_outwards():
    # samples 1% high and low about 1250 ohm: sample sigma sqrt(2) %, so plus and minus 4.2426%
    lowest, highest = error_budget.die_transimpedance([("ff", 1000.0), ("ss", 1600.0)], [1262.5, 1237.5], 1250.0)
    assert lowest == pytest.approx(1000 * (1 - 0.0424264), rel=1e-6)
    assert highest == pytest.approx(1600 * (1 + 0.0424264), rel=1e-6)


@pytest.mark.parametrize("lowest, highest", [(0.0, 1000.0), (-100.0, 1000.0), (1200.0, 1000.0)])
def test_bad_transimpedance_range_fails(lowest, highest):
    with pytest.raises(error_budget.BudgetError):
        error_budget.ohm_range_loss_bits(lowest, highest)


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
    # transimpedance 1250 ohm typical, 1600 ohm at ss output 3 and 1000 ohm at ff output 2; samples
    # at +1, -1 and 0% of 1250 ohm on four outputs each, a sample sigma of sqrt(8/11) %
    assert found["transimpedance_high_ohm"] == pytest.approx(1640.93, rel=1e-5)
    assert found["transimpedance_low_ohm"] == pytest.approx(974.416, rel=1e-5)
    assert found["range_loss_bits"] == pytest.approx(0.751908, rel=1e-4)
    # gm R alone: corners +3 and -2, mismatch 0 plus and minus 3 x 1
    assert found["gmr_die_high_pct"] == pytest.approx(6.0)
    assert found["gmr_die_low_pct"] == pytest.approx(-5.0)
    assert found["range_loss_gmr_bits"] == pytest.approx(0.158065, rel=1e-4)
    # step 1.8 V / 13.3 kOhm
    assert found["quantisation_noise_na"] == pytest.approx(9.75255, rel=1e-4)
    # 30 pA/sqrt(Hz) at ff, 85 C, output 3: 1 Hz to 100 kHz, and 31.3 MHz of images up to 1.57 GHz
    assert found["bias_noise_direct_na"] == pytest.approx(9.48678, rel=1e-4)
    assert found["bias_noise_folded_na"] == pytest.approx(167.839, rel=1e-4)
    assert found["bias_noise_inband_na"] == pytest.approx(168.107, rel=1e-4)
    # a modulator at 6.1 ENOB has 285.61 nA rms at the input: 10 log10(1 + (168.107 / 285.61)^2) / 6.02
    assert found["noise_enob_cost_bits"] == pytest.approx(0.214593, rel=1e-4)
    assert found["bias_enob_cost_bits"] == pytest.approx(0.214593 + 0.751908, rel=1e-4)
    # ideal modulator: 23.9815 uA rms against the root sum of 9.7526 and 168.107 nA rms
    assert found["snr_db"] == pytest.approx(20 * math.log10(23.9815e3 / math.hypot(9.75255, 168.107)), abs=1e-3)
    assert "ff temp=85, output 3" in out
    # up to 100 MHz: 30 pA/sqrt(Hz) over 99.999 kHz and 1.9 MHz
    (shown,) = [line.split() for line in out.splitlines() if line.startswith("in band, folded up to 100 MHz")]
    assert shown[7:10] == ["42.426", "nA", "rms"]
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
    (run / "spec" / "noise" / "ff_temp_85" / "noise_wide3.txt").unlink()
    fails(run, capsys, "noise_wide3.txt")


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
    path = run / "spec" / "noise" / "tt_temp_-20" / "noise_wide1.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-11", "e-1x")
    path.write_text("\n".join(lines) + "\n")
    fails(run, capsys, "noise_wide1.txt:41: bad line")


def test_short_spectrum_fails(run, capsys):
    # stops at 1 GHz, short of the bandwidth
    path = run / "spec" / "noise" / "tt_temp_-20" / "noise_wide4.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:181]) + "\n")
    fails(run, capsys, "not 1 Hz to 1.57e+09 Hz")


def test_spectrum_from_one_kilohertz_fails(run, capsys):
    path = run / "spec" / "noise" / "tt_temp_-20" / "noise_wide2.txt"
    path.write_text("\n".join(path.read_text().splitlines()[60:]) + "\n")
    fails(run, capsys, "spans 1000 to")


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


# NON-FINITE AND NON-POSITIVE INPUT
@pytest.mark.parametrize("value", ["nan", "0.0", "-1.0e-11", "inf"])
def test_bad_density_fails(run, capsys, value):
    path = run / "spec" / "noise" / "ff_temp_85" / "noise_wide2.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].split()[0] + "  " + value
    path.write_text("\n".join(lines) + "\n")
    fails(run, capsys, "densities be positive")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_value_fails(run, capsys, value):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("3.0,%", f"{value},%"))
    fails(run, capsys, f"value '{value}'")


@pytest.mark.parametrize("scale", ["0", "-20", "nan"])
def test_full_scale_not_positive_fails(run, capsys, scale):
    assert error_budget.main([str(run), "--full-scale-ua", scale]) == 1
    assert "full scale" in capsys.readouterr().err


@pytest.mark.parametrize("name, value", [("rs_ohm", "0"), ("rs_ohm", "-5000"), ("gmr", "0"), ("gmr", "-4.0")])
def test_transimpedance_not_positive_fails(run, capsys, name, value):
    log = run / "spec" / "main" / "ff_temp_85_vdd_1.98" / "run.log"
    lines = log.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"{name} = "))
    lines[index] = f"{name} = {value}"
    log.write_text("\n".join(lines) + "\n")
    fails(run, capsys, "must be positive")


# WIDE SPECTRUM AGAINST THE NOISE ROW
def test_spectrum_of_another_output_fails(run, capsys):
    # the 30 pA spectrum of output 3 written as output 2 reads 94.9 nA from 1 kHz to 10 MHz against
    # the 63.2 nA that the row printed for output 2
    folder = run / "spec" / "noise" / "ff_temp_85"
    (folder / "noise_wide2.txt").write_text((folder / "noise_wide3.txt").read_text())
    fails(run, capsys, "noise_wide2.txt: 94.86 nA from 1 kHz to 10 MHz against 63.24 nA")


def test_noise_row_short_of_outputs_fails(run, capsys):
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for number, line in enumerate(lines) if number != 5) + "\n")
    fails(run, capsys, "3 values of noise at tt temp=-20, not 4")


# TRANSIMPEDANCE INPUTS
def test_missing_main_log_fails(run, capsys):
    (run / "spec" / "main" / "ss_temp_85_vdd_1.98" / "run.log").unlink()
    fails(run, capsys, "ss_temp_85_vdd_1.98")


def test_missing_rs_fails(run, capsys):
    log = run / "spec" / "main" / "tt" / "run.log"
    log.write_text(log.read_text().replace("rs_ohm", "rs_other"))
    fails(run, capsys, "no rs_ohm")


def test_short_of_outputs_fails(run, capsys):
    log = run / "spec" / "main" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("gmr = ", "gmr_other = ", 1))
    fails(run, capsys, "3 values of gmr, not 4")


def test_one_main_sample_fails(run, capsys):
    for sample in (2, 3):
        shutil.rmtree(run / "spec" / "main" / f"tt_sample_{sample}")
    fails(run, capsys, "fewer than two main bench samples")


def test_bandwidth_option_sets_the_images(run, capsys):
    assert error_budget.main([str(run), "--bandwidth-mhz", "100"]) == 0
    found = figures(capsys.readouterr().out)
    # 30 pA/sqrt(Hz) over 1.9 MHz of images
    assert found["bias_noise_folded_na"] == pytest.approx(1e9 * 30e-12 * math.sqrt(1.9e6), rel=1e-4)
