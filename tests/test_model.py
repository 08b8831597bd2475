import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parent.parent / "model" / "bias_gen.va"
CARD = ("imaster=10u tfit=32.5 tc1=1.5e-3 tc2=2e-6 vfit=1.8 kvdd=0.01 ratio1=2 ratio2=1.99 ratio3=2.01 "
        "ratio4=2 gout=100n vsdfit=0.9 vknee=0.05")


def expected(temp, vdd, vsd, ratio):
    dt = temp - 32.5
    imirror = 10e-6 * (1 + 1.5e-3 * dt + 2e-6 * dt * dt) * (1 + 0.01 * (vdd - 1.8))
    return (ratio * imirror + 100e-9 * (vsd - 0.9)) * math.tanh(vsd / 0.05)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to test the model")
    path = tmp_path_factory.mktemp("model") / "bias_gen.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return path


def run(osdi, folder, temp, vdd, tops):
    """Output currents into four fixed output voltages."""
    loads = "\n".join(f"VL{out} IOUT{out} 0 {top}" for out, top in enumerate(tops, 1))
    deck = f"""Model equations
.model fitted bias_gen {CARD}
VSUP VDD 0 {vdd}
N1 VDD 0 IOUT1 IOUT2 IOUT3 IOUT4 fitted
{loads}
.control
pre_osdi {osdi}
set num_threads=1
option temp={temp}
op
print i(vl1) i(vl2) i(vl3) i(vl4)
.endc
.end
"""
    (folder / "model.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True)
    values = dict(re.findall(r"i\(vl(\d)\) = (\S+)", done.stdout))
    assert len(values) == 4, done.stdout + done.stderr
    return [float(values[str(out)]) for out in range(1, 5)]


def test_outputs_follow_the_equations(osdi, tmp_path):
    # unequal temperatures, supplies and output voltages, so a swapped sign or term shows
    for temp, vdd in ((85.0, 1.98), (-20.0, 1.62), (32.5, 1.8)):
        tops = (vdd - 0.9, vdd - 0.5, vdd - 1.2, vdd - 0.02)
        currents = run(osdi, tmp_path, temp, vdd, tops)
        for current, top, ratio in zip(currents, tops, (2, 1.99, 2.01, 2)):
            assert current == pytest.approx(expected(temp, vdd, vdd - top, ratio), rel=1e-6)


def test_known_point(osdi, tmp_path):
    # at the fit point every output is ratio times imaster, out of the pin into its load
    currents = run(osdi, tmp_path, 32.5, 1.8, (0.9, 0.9, 0.9, 0.9))
    assert currents == pytest.approx([20e-6, 19.9e-6, 20.1e-6, 20e-6], rel=1e-6)


def test_no_current_without_headroom(osdi, tmp_path):
    currents = run(osdi, tmp_path, 27.0, 1.8, (1.8, 1.9, 0.9, 0.9))
    assert currents[0] == pytest.approx(0.0, abs=1e-15)
    assert currents[1] == pytest.approx(0.0, abs=1e-15)
