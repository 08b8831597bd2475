import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# TEMPERATURE FIT
def test_quadratic_recovered():
    temps = (-20.0, 32.5, 85.0)
    currents = [10e-6 * (1 + 1.6e-3 * (t - 32.5) + 2e-6 * (t - 32.5) ** 2) for t in temps]
    middle, tc1, tc2 = fit.fit_temperature(temps, currents, 32.5)
    assert middle == pytest.approx(10e-6, rel=1e-9)
    assert tc1 == pytest.approx(1.6e-3, rel=1e-6)
    assert tc2 == pytest.approx(2e-6, rel=1e-6)


def test_falling_current_gives_negative_tc1():
    middle, tc1, _ = fit.fit_temperature((-20.0, 32.5, 85.0), [12e-6, 10e-6, 8e-6], 32.5)
    assert middle == pytest.approx(10e-6)
    assert tc1 == pytest.approx(-4e-6 / 105 / 10e-6, rel=1e-6)


def test_fit_refuses_dead_core_and_repeated_temperature():
    with pytest.raises(fit.BenchDataError):
        fit.fit_temperature((-20.0, 32.5, 85.0), [10e-6, 0.0, 11e-6], 32.5)
    with pytest.raises(fit.BenchDataError):
        fit.fit_temperature((-20.0, -20.0, 85.0), [10e-6, 10e-6, 11e-6], 32.5)


# SUPPLY COEFFICIENT
def test_supply_coefficient_known_and_either_order():
    # 1% over 0.36 V at 10 uA
    forward = fit.supply_coefficient(1.62, 10e-6, 1.98, 10.1e-6, 10e-6)
    backward = fit.supply_coefficient(1.98, 10.1e-6, 1.62, 10e-6, 10e-6)
    assert forward == pytest.approx(0.01 / 0.36, rel=1e-9)
    assert backward == pytest.approx(forward, rel=1e-12)
    assert fit.supply_coefficient(1.62, 10.1e-6, 1.98, 10e-6, 10e-6) < 0
    with pytest.raises(fit.BenchDataError):
        fit.supply_coefficient(1.8, 10e-6, 1.8, 10e-6, 10e-6)


# WHOLE FIT FROM RECORDS
def core_rows(vdd=1.8):
    return [[-20.0, vdd, 9e-6, 0.97], [32.5, vdd, 10e-6, 1.02], [85.0, vdd, 11e-6, 1.07],
            [32.5, 1.62, 9.9e-6, 0.84], [32.5, 1.98, 10.1e-6, 1.2]]


def mirror_rows():
    rows = []
    for out, ratio in zip(range(1, 5), (2.0, 1.99, 2.01, 2.0)):
        base = ratio * 10e-6
        rows.append([0.0, out, base, 1.8, 0.9])
        rows.append([fit.OUTPUT_STEP, out, base - 5e-9, 1.8, 1.0])
    return rows


def test_fit_from_records():
    params = fit.fit(core_rows(), mirror_rows(), 1.8)
    assert params["imaster"] == pytest.approx(10e-6)
    assert params["tc1"] == pytest.approx(2e-6 / 105 / 10e-6, rel=1e-6)
    assert params["kvdd"] == pytest.approx(0.2e-6 / 0.36 / 10e-6, rel=1e-6)
    assert [params[f"ratio{out}"] for out in range(1, 5)] == pytest.approx([2.0, 1.99, 2.01, 2.0])
    assert params["gout"] == pytest.approx(50e-9, rel=1e-6)
    assert params["vsdfit"] == pytest.approx(0.9)


def wrong_way_rows(outputs):
    """Mirror records in which the given outputs rise by 4.4 nA when their probe is raised, as they
    would with the probe stepped the wrong way (44 nS)."""
    rows = mirror_rows()
    for row in rows:
        if row[0] == fit.OUTPUT_STEP and int(row[1]) in outputs:
            row[2] += 5e-9 + 4.4e-9
    return rows


def test_probe_stepped_the_wrong_way_fails():
    with pytest.raises(fit.BenchDataError, match="output 1 conductance -44 nS is not positive"):
        fit.fit(core_rows(), wrong_way_rows({1, 2, 3, 4}), 1.8)


@pytest.mark.parametrize("output", [1, 4])
def test_one_negative_conductance_fails_though_the_mean_is_positive(output):
    # mean of 50, 50, 50 and -44 nS is positive, which a check on the mean alone would pass
    with pytest.raises(fit.BenchDataError, match=f"output {output} conductance -44 nS"):
        fit.fit(core_rows(), wrong_way_rows({output}), 1.8)


def test_zero_conductance_fails():
    rows = [row[:2] + [2.0 * 10e-6] + row[3:] for row in mirror_rows()]
    with pytest.raises(fit.BenchDataError, match="not positive"):
        fit.fit(core_rows(), rows, 1.8)


def test_swapped_supply_and_output_columns_fail():
    rows = [row[:3] + [row[4], row[3]] for row in mirror_rows()]
    with pytest.raises(fit.BenchDataError, match="source-drain voltage"):
        fit.fit(core_rows(), rows, 1.8)


def fake_simulate(mirror_log):
    """A stand-in for ngspice: canned core and compare logs, and the given mirror log."""
    core = (CASES / "model_fit_core.txt").read_text()

    def simulate(folder, name, text):
        if name == "core":
            return core
        if name == "mirror":
            return mirror_log
        lines = []
        for supply in sorted({1.8, *fit.SUPPLY_ENDS}):
            for temp in fit.CHECK_TEMPS:
                for out in range(1, fit.OUTPUTS + 1):
                    lines += [f"compare {temp} {supply} {out}", "i(vr1) = 20e-6", "i(vm1) = 20.01e-6"]
        return "\n".join(lines) + "\n"
    return simulate


def mirror_log(rows):
    lines = []
    for row in rows:
        lines += [f"mirror {row[0]} {int(row[1])}", f"i(vr) = {row[2]!r}", f"v(vdd) = {row[3]!r}",
                  f"v(iout) = {row[4]!r}"]
    return "\n".join(lines) + "\n"


def run_main(monkeypatch, tmp_path, rows):
    monkeypatch.setattr(fit, "simulate", fake_simulate(mirror_log(rows)))
    monkeypatch.setattr(fit, "OSDI", tmp_path / "bias_gen.osdi")
    (tmp_path / "bias_gen.osdi").write_text("")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "netlist.spice"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    return fit.main()


def test_main_fits_the_right_way_step(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, mirror_rows()) == 0
    assert "fit_gout_ns = 50" in capsys.readouterr().out


def test_main_exits_non_zero_on_a_wrong_way_step(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, wrong_way_rows({1, 2, 3, 4})) == 1
    captured = capsys.readouterr()
    assert "fit_gout_ns" not in captured.out
    assert "fit.py: output 1 conductance -44 nS is not positive" in captured.err


def test_fit_refuses_missing_records():
    with pytest.raises(fit.BenchDataError):
        fit.fit(core_rows()[1:], mirror_rows(), 1.8)
    with pytest.raises(fit.BenchDataError):
        fit.fit(core_rows(), mirror_rows()[:-1], 1.8)
    with pytest.raises(fit.BenchDataError):
        fit.fit(core_rows()[:3], mirror_rows(), 1.8)


# AGREEMENT
def test_worst_error_either_order():
    small = [27.0, 1.8, 1, 20e-6, 20.02e-6]  # 0.1%
    large = [85.0, 1.62, 3, 22e-6, 21.56e-6]  # 2%, model low
    for rows in ([small, large], [large, small]):
        error, where = fit.worst_error(rows)
        assert error == pytest.approx(2.0, rel=1e-9)
        assert where is large


def test_worst_error_refuses_dead_output():
    with pytest.raises(fit.BenchDataError):
        fit.worst_error([[27.0, 1.8, 1, 0.0, 20e-6]])


# LOG RECORDS
def test_records_read_from_log():
    text = (CASES / "model_fit_core.txt").read_text()
    rows = fit.records(text, "core", 2, 2)
    assert rows[0] == [-20.0, 1.8, pytest.approx(9.2741e-06), pytest.approx(0.970809)]
    assert len(rows) == 5


def test_records_refuse_garbled_and_missing():
    text = (CASES / "model_fit_core_garbled.txt").read_text()
    with pytest.raises(fit.BenchDataError):
        fit.records(text, "core", 2, 2)
    with pytest.raises(fit.BenchDataError):
        fit.records("Circuit: nothing here\n", "core", 2, 2)


# MODEL CARD
def test_model_card_names_every_parameter():
    card = fit.model_card({"imaster": 1e-5, "ratio1": 2.0})
    assert card.startswith(".model fitted bias_gen ")
    assert "imaster=1.000000000e-05" in card and "ratio1=2.000000000e+00" in card


# DECKS
def instances(deck, cell):
    return [line.split() for line in deck.splitlines() if line.split()[-1:] == [cell]]


def test_core_deck_loads_the_core_with_the_whole_mirror():
    deck = fit.core_deck("header.spice", "netlist.spice", 1.8)
    (mirror,) = instances(deck, "bias_mirror")
    assert mirror[1:-1] == ["VDD", "0", "VCP", "VGM", "VGM", "T1", "T2", "T3", "T4"]
    assert len(instances(deck, "replica_pair")) == fit.OUTPUTS
    assert "VPM VGM VGMC 0" in deck
    (core,) = instances(deck, "bias_core")
    assert core[1:5] == ["VDD", "0", "ENA", "ENAB"]
    assert "XENA 0 0 0 VDD VDD ENA sky130_fd_sc_hd__inv_1" in deck
    assert "XENAB ENA 0 0 VDD VDD ENAB sky130_fd_sc_hd__inv_1" in deck


def alters(deck):
    return [line.split() for line in deck.splitlines() if line.startswith("alter vr")]


def test_mirror_deck_raises_every_output_by_the_step():
    # VR is written IOUT to T, so a positive dc raises the output and lowers its current
    deck = fit.mirror_deck("header.spice", "netlist.spice", 10e-6, 1.0)
    assert fit.OUTPUT_STEP > 0
    steps = [words for words in alters(deck) if words[2] != "dc=0.0"]
    assert sorted(words[1] for words in steps) == [f"vr{out}" for out in range(1, fit.OUTPUTS + 1)]
    assert {words[2] for words in steps} == {f"dc={fit.OUTPUT_STEP}"}


def test_mirror_deck_prints_current_supply_and_output_in_order():
    deck = fit.mirror_deck("header.spice", "netlist.spice", 10e-6, 1.0)
    for out in range(1, fit.OUTPUTS + 1):
        assert deck.count(f"print i(vr{out}) v(vdd) v(iout{out})") == 2


def test_compare_deck_prints_transistor_then_model():
    deck = fit.compare_deck("header.spice", "netlist.spice", "card.model", [1.62, 1.8, 1.98])
    # VR probes sit in loaded_generator.inc on the transistor generator, VM on the model's replicas
    assert "NGEN VDDM 0 IM1 IM2 IM3 IM4 fitted" in deck
    for out in range(1, fit.OUTPUTS + 1):
        assert f"VM{out} IM{out} TM{out} 0" in deck
        assert deck.count(f"print i(vr{out}) i(vm{out})") == 15


def temperatures(deck):
    return [float(line.split("=")[1]) for line in deck.splitlines() if line.startswith("option temp=")]


def test_compare_deck_checks_five_temperatures_at_each_supply():
    deck = fit.compare_deck("header.spice", "netlist.spice", "card.model", [1.62, 1.98])
    assert temperatures(deck) == [-20.0, 0.0, 27.0, 60.0, 85.0] * 2
    assert [line for line in deck.splitlines() if line.startswith("alter vsup")] == \
        ["alter vsup dc=1.62", "alter vsupm dc=1.62", "alter vsup dc=1.98", "alter vsupm dc=1.98"]


def test_core_deck_fits_at_both_ends_of_the_range():
    deck = fit.core_deck("header.spice", "netlist.spice", 1.8)
    assert temperatures(deck) == [-20.0, 32.5, 85.0, 32.5, 32.5]
    assert [line for line in deck.splitlines() if line.startswith("alter vsup")] == \
        ["alter vsup dc=1.62", "alter vsup dc=1.98"]


def test_mirror_deck_probes_every_output():
    deck = fit.mirror_deck("header.spice", "netlist.spice", 10e-6, 1.0)
    (mirror,) = instances(deck, "bias_mirror")
    assert mirror[1:-1] == ["VDD", "0", "VCP", "VGM", "VGF", "IOUT1", "IOUT2", "IOUT3", "IOUT4"]
    for out in range(1, fit.OUTPUTS + 1):
        assert f"VR{out} IOUT{out} T{out} 0" in deck
    assert "IIN VGM 0 1.000000000e-05" in deck
