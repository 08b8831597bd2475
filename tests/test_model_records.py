import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import model_mc  # noqa: E402
import temp_sweep  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# TEMPERATURE SWEEP
def test_sweep_read():
    temps, currents = temp_sweep.read_sweep(CASES / "model_sweep.dat")
    assert list(temps) == [-20.0, 32.5, 85.0]
    assert currents.shape == (4, 3)
    assert currents[1] == pytest.approx([18.1e-6, 20.1e-6, 22.1e-6])
    assert currents[2] == pytest.approx([17.9e-6, 19.9e-6, 21.9e-6])


def test_sweep_refuses_bad_files(tmp_path):
    for name in ("model_sweep_columns_differ.dat", "model_sweep_garbled.dat", "no_such_file.dat"):
        with pytest.raises(temp_sweep.RecordError):
            temp_sweep.read_sweep(CASES / name)
    (tmp_path / "short.dat").write_text("-20 1e-5 -20 1e-5\n")
    with pytest.raises(temp_sweep.RecordError):
        temp_sweep.read_sweep(tmp_path / "short.dat")


def test_sweep_summary():
    temps, currents = temp_sweep.read_sweep(CASES / "model_sweep.dat")
    found = temp_sweep.summary(temps, currents)
    assert found["least"] == (pytest.approx(17.9e-6), -20.0)
    assert found["greatest"] == (pytest.approx(22.1e-6), 85.0)
    # output 1 rises 4 uA over 105 K about a 20 uA mean
    assert found["slope_ppm"] == pytest.approx(1e6 * 4e-6 / (20e-6 * 105), rel=1e-9)


def test_sweep_summary_falling_current():
    temps = np.array([-20.0, 85.0])
    currents = np.array([[22e-6, 18e-6], [22.5e-6, 18.5e-6]])
    found = temp_sweep.summary(temps, currents)
    assert found["slope_ppm"] < 0
    assert found["least"] == (pytest.approx(18e-6), 85.0)
    assert found["greatest"] == (pytest.approx(22.5e-6), -20.0)


def test_corner_inputs_refuse_missing(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "header.spice").write_text(".param vdd=1.8\n")
    with pytest.raises(temp_sweep.RecordError):
        temp_sweep.corner_inputs(tmp_path, "tt")
    shutil.copy(CASES / "model_card.model", tmp_path / "tt" / "bias_gen.model")
    assert temp_sweep.corner_inputs(tmp_path, "tt")[2] == 1.8
    (tmp_path / "tt" / "header.spice").write_text("* no supply\n")
    with pytest.raises(temp_sweep.RecordError):
        temp_sweep.corner_inputs(tmp_path, "tt")


# MONTE CARLO INPUTS
def test_sample_read_in_model_units():
    found = model_mc.read_sample(CASES / "model_sample.txt")
    assert found["imaster"] == pytest.approx(10.2e-6)
    assert found["tc1"] == pytest.approx(1600.5e-6)
    assert [found[f"ratio{out}"] for out in range(1, 5)] == pytest.approx([2.004, 1.996, 2.001, 1.999])


def test_sample_refuses_missing_and_garbled():
    for name in ("model_sample_missing.txt", "model_sample_garbled.txt", "no_such_file.txt"):
        with pytest.raises(model_mc.RecordError):
            model_mc.read_sample(CASES / name)


def test_spread_known_answer():
    # imaster 10 uA +-1% and ratio1 2 +-0.5% in step, the other columns still
    samples = np.array([[10.1e-6, 1.6e-3, 2.01, 2.0, 2.0, 2.0], [9.9e-6, 1.6e-3, 1.99, 2.0, 2.0, 2.0]])
    mean, covariance = model_mc.spread(samples)
    assert mean[0] == pytest.approx(10e-6)
    sigma = np.sqrt(np.diag(covariance))
    assert sigma[0] == pytest.approx(0.01 * np.sqrt(2), rel=1e-9)
    assert sigma[2] == pytest.approx(0.005 * np.sqrt(2), rel=1e-9)
    assert covariance[0, 2] > 0 and sigma[3] == 0


def test_draws_repeat_with_the_seed():
    covariance = np.diag([1e-4, 1e-10, 1e-5, 1e-5, 1e-5, 1e-5])
    first = model_mc.draw(covariance, 2000, 7)
    assert np.array_equal(first, model_mc.draw(covariance, 2000, 7))
    assert first[:, 0].std() == pytest.approx(1e-2, rel=0.05)


def test_applied_draw():
    base = model_mc.nominal(CASES / "model_card.model")
    values = model_mc.applied(base, [0.01, 2e-5, -0.005, 0.0, 0.0, 0.0])
    assert values["imaster"] == pytest.approx(1.01e-5)
    assert values["tc1"] == pytest.approx(1.62e-3)
    assert values["ratio1"] == pytest.approx(1.99)
    assert values["ratio4"] == pytest.approx(1.99)


def test_nominal_refuses_other_cards(tmp_path):
    (tmp_path / "other.model").write_text(".model nmos1 nmos level=1\n")
    with pytest.raises(model_mc.RecordError):
        model_mc.nominal(tmp_path / "other.model")


# MONTE CARLO OUTPUTS
def test_draws_read_and_statistics():
    temps = model_mc.TEMPS
    lines = []
    for index, (first, second) in enumerate(((20.2e-6, 19.8e-6), (19.8e-6, 20.2e-6))):
        for temp in temps:
            lines.append(f"draw {index} {temp} {first} {second} 20e-6 20e-6")
    currents = model_mc.read_draws("\n".join(lines), 2)
    rows = model_mc.statistics(currents)
    assert [row["temp"] for row in rows] == list(temps)
    assert rows[0]["mean_ua"] == pytest.approx(20.0)
    assert rows[0]["least_ua"] == pytest.approx(19.8) and rows[0]["greatest_ua"] == pytest.approx(20.2)
    # I1 - I2 is +2% and -2% of the mean: sample sigma 2 * sqrt(2)
    assert rows[0]["delta_sigma_pct"] == pytest.approx(2 * np.sqrt(2), rel=1e-9)
    # of the six pairs, I1 - I2 moves 4% between the draws, the four with I3 or I4 about 2%, I3 - I4 none
    assert rows[0]["pairs_sigma_pct"] == pytest.approx(np.sqrt((8 + 4 * 2) / 6), rel=1e-4)


def test_draws_refuse_missing_and_garbled():
    with pytest.raises(model_mc.RecordError):
        model_mc.read_draws("draw 0 -20.0 1e-5 1e-5 1e-5 1e-5\n", 1)
    with pytest.raises(model_mc.RecordError):
        model_mc.read_draws("draw 0 -20.0 1e-5 1e-5 1e-5 x\n", 1)
