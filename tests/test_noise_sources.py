import pytest

from benchpost import run_post

# one output unit of 3 nA, RF's body noise (RNZ) of 3.2 nA and one RF head of 2.4 nA, so the total
# is 5 nA rms
SLAVE = "onoise_total.m.xdut.xmirror.xo1_1.msky130_fd_pr__pfet_01v8"
BODY = "onoise_total_rnz"
HEAD = "onoise_total_r.xdut.xfilter.xrf.rend1"
LINES = {
    "onoise_total": 5e-9,
    SLAVE: 3e-9,
    SLAVE + ".id": 2.4e-9,
    SLAVE + ".1overf": 1.8e-9,
    BODY: 3.2e-9,
    BODY + "_thermal": 3.2e-9,
    HEAD: 2.4e-9,
    HEAD + "_thermal": 2.4e-9,
}


def write_outputs(folder, lines=LINES, outputs=4):
    text = "\n".join(f"{name} = {value:.10e}" for name, value in lines.items()) + "\n"
    for output in range(1, outputs + 1):
        (folder / f"noise_iout{output}.txt").write_text(text)


def run(folder):
    return run_post("noise_sources.py", folder)


# KNOWN ANSWER
def test_breakdown_by_block(tmp_path):
    write_outputs(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert figures["noise_mirror_na"] == [pytest.approx(3.0)] * 4
    assert figures["noise_rf_na"] == [pytest.approx(3.2)] * 4
    assert figures["noise_filter_na"] == [pytest.approx(2.4)] * 4
    assert figures["noise_core_na"] == [pytest.approx(0.0)] * 4


def test_core_and_mirror_apart(tmp_path):
    # a core unit of 4 nA beside the output unit, and RF's body at 0.1 nA
    lines = {
        "onoise_total": (3e-9**2 + 4e-9**2 + 0.1e-9**2) ** 0.5,
        SLAVE: 3e-9,
        "onoise_total.m.xdut.xcore.x12.msky130_fd_pr__nfet_01v8_lvt": 4e-9,
        BODY: 0.1e-9,
    }
    write_outputs(tmp_path, lines)
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert figures["noise_mirror_na"] == [pytest.approx(3.0)] * 4
    assert figures["noise_core_na"] == [pytest.approx(4.0)] * 4
    assert figures["noise_rf_na"] == [pytest.approx(0.1)] * 4


def test_replica_of_every_output_counted(tmp_path):
    # 0.1, 0.2, 0.2 and 0.4 nA in the four replicas add to 0.5 nA, none of it in other
    replicas = {f"onoise_total.m.xr{out}.xn.msky130_fd_pr__nfet_01v8_lvt": value
                for out, value in zip(range(1, 5), (0.1e-9, 0.2e-9, 0.2e-9, 0.4e-9))}
    lines = dict(LINES, **replicas)
    lines["onoise_total"] = (5e-9**2 + 0.5e-9**2) ** 0.5
    write_outputs(tmp_path, lines)
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert figures["noise_replica_na"] == [pytest.approx(0.5)] * 4
    assert figures["noise_other_na"] == [pytest.approx(0.0, abs=1e-9)] * 4


# MISSING AND GARBLED INPUT
def test_missing_output_file_fails(tmp_path):
    write_outputs(tmp_path, outputs=3)
    result, _ = run(tmp_path)
    assert result.returncode != 0


def test_garbled_value_fails(tmp_path):
    write_outputs(tmp_path)
    path = tmp_path / "noise_iout2.txt"
    path.write_text(path.read_text().replace("3.0000000000e-09", "3.0e-0x"))
    result, _ = run(tmp_path)
    assert result.returncode != 0


def test_missing_total_fails(tmp_path):
    write_outputs(tmp_path, {name: value for name, value in LINES.items() if name != "onoise_total"})
    result, _ = run(tmp_path)
    assert result.returncode != 0


def test_missing_rf_body_fails(tmp_path):
    # without RNZ the breakdown would read RF low
    lines = {name: value for name, value in LINES.items() if "rnz" not in name}
    lines["onoise_total"] = (3e-9**2 + 2.4e-9**2) ** 0.5
    write_outputs(tmp_path, lines)
    result, _ = run(tmp_path)
    assert result.returncode != 0


def test_silent_rf_body_fails(tmp_path):
    # RNZ listed at zero: the bench would then carry no RF noise at all
    lines = dict(LINES, **{BODY: 0.0, BODY + "_thermal": 0.0})
    lines["onoise_total"] = (3e-9**2 + 2.4e-9**2) ** 0.5
    write_outputs(tmp_path, lines)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "RNZ" in result.stderr
    assert not figures


def test_devices_not_adding_up_fails(tmp_path):
    write_outputs(tmp_path, dict(LINES, onoise_total=10e-9))
    result, _ = run(tmp_path)
    assert result.returncode != 0
