import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import lef_check  # noqa: E402


def check(name):
    return lef_check.problems(lef_check.parse((CASES / name).read_text()))


# MACRO LEF
def test_macro_lef():
    path = ROOT / "build" / "lef" / "bias_top.lef"
    assert path.exists(), "build/lef/bias_top.lef is missing: run make lef"
    macro = lef_check.parse(path.read_text())
    assert lef_check.problems(macro) == []
    pins = macro["pins"]
    expected = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "ENA": ("INPUT", "SIGNAL"),
                **{f"IOUT{n}": ("OUTPUT", "ANALOG") for n in range(1, 5)}}
    assert {name: (pins[name]["direction"], pins[name]["use"]) for name in expected if name in pins} == expected


def test_macro_main(capsys):
    assert lef_check.main([str(ROOT / "build" / "lef" / "bias_top.lef")]) == 0


# HAND-WRITTEN CASES
def test_good_case():
    assert check("lef_good.lef") == []


def test_pin_without_direction():
    assert check("lef_no_direction.lef") == ["pin A has no DIRECTION"]


def test_pin_without_use():
    assert "pin VDD has no USE" in check("lef_no_use.lef")


def test_broken_supply_ring():
    found = check("lef_vss_broken.lef")
    assert any(problem.startswith("pin VSS: top side open from (20.000") for problem in found)
    assert not any(problem.startswith("pin VDD") for problem in found)


def test_supply_piece_is_not_a_ring():
    macro = lef_check.parse((CASES / "lef_good.lef").read_text())
    macro["pins"]["VSS"]["rects"] = macro["pins"]["VSS"]["rects"][:1]
    assert any("pin VSS: spans 37.00 x 1.00 um" in problem for problem in lef_check.problems(macro))


def test_open_metal5():
    found = check("lef_met5_open.lef")
    assert found == ["met5 open over 400.000 um2, largest from (0.000, 30.000) to (40.000, 40.000)"]


def test_gap_round_a_pin_beyond_the_halo():
    found = check("lef_pin_gap.lef")
    assert len(found) == 1 and found[0].startswith("met2 open over 1.350 um2")


def test_obstruction_on_either_side():
    macro = lef_check.parse((CASES / "lef_good.lef").read_text())
    whole = [(0.0, 0.0, 40.0, 40.0)]
    for cut in ([(0.0, 0.0, 40.0, 10.0), (0.0, 10.5, 40.0, 40.0)], [(0.0, 0.0, 40.0, 29.5), (0.0, 30.0, 40.0, 40.0)]):
        macro["obstructions"]["met4"] = cut
        assert lef_check.problems(macro)[0].startswith("met4 open over 20.000 um2")
    macro["obstructions"]["met4"] = whole
    assert lef_check.problems(macro) == []


def test_garbled_rect():
    with pytest.raises(lef_check.LefError, match="line 36: expected 4 numbers"):
        check("lef_garbled.lef")
    assert lef_check.main([str(CASES / "lef_garbled.lef")]) == 1


def test_missing_file():
    assert lef_check.main([str(CASES / "no_such.lef")]) == 1


def test_no_macro():
    with pytest.raises(lef_check.LefError, match="no MACRO"):
        lef_check.parse("VERSION 5.7 ;\nEND LIBRARY\n")


def test_unterminated_macro():
    text = (CASES / "lef_good.lef").read_text().replace("END small\n", "")
    with pytest.raises(lef_check.LefError, match="no SIZE or no END"):
        lef_check.parse(text)
