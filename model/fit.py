import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "bias_gen.osdi"
BENCHES = ROOT / "benches"
MODEL_CARD = "bias_gen.model"

FIT_TEMPS = (-20.0, 32.5, 85.0)  # C; the middle one is tfit
CHECK_TEMPS = (-20.0, 0.0, 27.0, 60.0, 85.0)
SUPPLY_ENDS = (1.62, 1.98)
OUTPUTS = 4
OUTPUT_STEP = 0.1  # V on each output probe, for the output conductance
FILTER_GAP = 1e-3  # V, VGF - VGM beyond which an operating point is false

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchDataError(Exception):
    pass


# DECKS
def core_deck(header, netlist, vdd):
    """bias_core loaded by the mirror, whose outputs feed channel replicas and whose output gates sit
    on VGM: master sink current and VCP at the fit temperatures, then at the middle one at both
    supply ends. Two kit inverters hold ENA high and make ENAB, which the start-up makes in the
    whole generator."""
    lines = [
        "Model fit: core block, master sink current",
        f".include {header}",
        f".include {netlist}",
        f".include {BENCHES / 'replica_pair.spice'}",
        "VSUP vsrc 0 {vdd}",
        "RSUP vsrc VDD 10",
        "XENA 0 0 0 VDD VDD ENA sky130_fd_sc_hd__inv_1",
        "XENAB ENA 0 0 VDD VDD ENAB sky130_fd_sc_hd__inv_1",
        "XCORE VDD 0 ENA ENAB VBN VBP VCP VGMC VBP bias_core",
        "VPM VGM VGMC 0",
        "XMIRROR VDD 0 VCP VGM VGM T1 T2 T3 T4 bias_mirror",
    ]
    lines += [f"XR{out} T{out} X{out} 0 replica_pair" for out in range(1, OUTPUTS + 1)]
    lines += [
        ".nodeset v(vbn)=0.43 v(xcore.vnc)=0.66 v(vbp)={vdd-0.68} v(vcp)={vdd-0.79} v(vgm)={vdd-1.1}",
        ".control",
    ]
    for temp in FIT_TEMPS:
        lines += [f"option temp={temp}", "op", f'echo "core {temp} {vdd}"', "print i(vpm) v(vcp)"]
    for supply in SUPPLY_ENDS:
        lines += [f"option temp={FIT_TEMPS[1]}", f"alter vsup dc={supply}", "op",
                  f'echo "core {FIT_TEMPS[1]} {supply}"', "print i(vpm) v(vcp)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def mirror_deck(header, netlist, imaster, vcp):
    """bias_mirror and bias_filter, fed the core's master sink current and VCP, each output into a
    channel replica: output currents, then again with every output raised."""
    lines = [
        "Model fit: mirror and filter, output ratio and conductance",
        f".include {header}",
        f".include {netlist}",
        f".include {BENCHES / 'replica_pair.spice'}",
        "VSUP vsrc 0 {vdd}",
        "RSUP vsrc VDD 10",
        "XMIRROR VDD 0 VCP VGM VGF IOUT1 IOUT2 IOUT3 IOUT4 bias_mirror",
        f"IIN VGM 0 {imaster:.9e}",
        f"VCPS vcps 0 {vcp:.9e}",
        "RCP vcps VCP 1k",
        "XFILTER VDD 0 VGM VGF BYP BYPB bias_filter",
        "VBYP BYP 0 0",
        "VBYPB BYPB VDD 0",
    ]
    for out in range(1, OUTPUTS + 1):
        lines += [f"VR{out} IOUT{out} T{out} 0",
                  f"XR{out} T{out} X{out} 0 replica_pair"]
    lines += [".nodeset v(vgm)={vdd-1.1} v(vgf)={vdd-1.1}", ".control", f"option temp={FIT_TEMPS[1]}"]
    for step in (0.0, OUTPUT_STEP):
        for out in range(1, OUTPUTS + 1):
            lines.append(f"alter vr{out} dc={step}")
        lines += ["op", "let filter_gap = abs(v(vgf) - v(vgm))",
                  f'if filter_gap > {FILTER_GAP}', '  echo "false operating point, VGF - VGM = $&filter_gap V"',
                  "  quit 1", "end"]
        for out in range(1, OUTPUTS + 1):
            lines += [f'echo "mirror {step} {out}"', f"print i(vr{out}) v(vdd) v(iout{out})"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def model_card(params):
    words = " ".join(f"{name}={value:.9e}" for name, value in params.items())
    return f".model fitted bias_gen {words}\n"


def compare_deck(header, netlist, card_path, supplies):
    """The whole transistor generator and the fitted model side by side, each on its own supply
    pin and its own four replicas, at every check temperature and supply."""
    lines = [
        "Model against transistors: output currents",
        f".include {header}",
        f".include {netlist}",
        "VSUP vsrc 0 {vdd}",
        "RSUP vsrc VDD 10",
        f".include {BENCHES / 'loaded_generator.inc'}",
        f".include {BENCHES / 'op_start.inc'}",
        f".include {card_path}",
        "VSUPM vsrcm 0 {vdd}",
        "RSUPM vsrcm VDDM 10",
        "NGEN VDDM 0 IM1 IM2 IM3 IM4 fitted",
    ]
    for out in range(1, OUTPUTS + 1):
        lines += [f"VM{out} IM{out} TM{out} 0", f"XRM{out} TM{out} XM{out} 0 replica_pair"]
    lines += [".control"]
    for supply in supplies:
        lines += [f"alter vsup dc={supply}", f"alter vsupm dc={supply}"]
        for temp in CHECK_TEMPS:
            lines += [f"option temp={temp}", "op", "let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))",
                      f"if filter_gap > {FILTER_GAP}",
                      f'  echo "false operating point at {temp} C, {supply} V, VGF - VGM = $&filter_gap V"',
                      "  quit 1", "end"]
            for out in range(1, OUTPUTS + 1):
                lines += [f'echo "compare {temp} {supply} {out}"', f"print i(vr{out}) i(vm{out})"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# SIMULATION
def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT + f"osdi '{OSDI}'\n")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)\b", log):
        raise BenchDataError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return done.stdout


def records(text, tag, keys, values):
    """Rows of floats from the log: each a line 'tag k1 k2 ...' with the given number of keys,
    followed by the given number of 'name = value' lines that ngspice's print writes."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] != [tag]:
            continue
        printed = lines[index + 1:index + 1 + values]
        if len(words) != keys + 1 or len(printed) != values:
            raise BenchDataError(f"bad {tag} record at {line!r}")
        try:
            row = [float(word) for word in words[1:]]
            for item in printed:
                name, equals, value = item.partition("=")
                if not equals:
                    raise ValueError
                row.append(float(value))
        except ValueError:
            raise BenchDataError(f"bad {tag} record at {line!r}")
        found.append(row)
    if not found:
        raise BenchDataError(f"no {tag} records in the log")
    return found


# FIT
def fit_temperature(temps, currents, tfit):
    """(current at tfit, tc1, tc2) of a quadratic in T - tfit through the given points."""
    temps, currents = np.asarray(temps, float), np.asarray(currents, float)
    if len(temps) < 3 or len(set(temps)) != len(temps):
        raise BenchDataError("the temperature fit needs three distinct temperatures")
    if np.any(currents <= 0):
        raise BenchDataError("a core current is not positive: the core did not start")
    second, first, middle = np.polyfit(temps - tfit, currents, 2)
    return middle, first / middle, second / middle


def supply_coefficient(v_low, i_low, v_high, i_high, i_fit):
    """Relative change of current per volt of supply (1/V)."""
    if v_high == v_low:
        raise BenchDataError("the supply coefficient needs two supplies")
    return (i_high - i_low) / ((v_high - v_low) * i_fit)


def fit(core_rows, mirror_rows, vdd):
    """Model parameters from the core and mirror block records."""
    tfit = FIT_TEMPS[1]
    at_corner = {row[0]: row for row in core_rows if row[1] == vdd}
    missing = [temp for temp in FIT_TEMPS if temp not in at_corner]
    if missing:
        raise BenchDataError(f"no core record at {missing[0]} C and {vdd} V")
    imaster, tc1, tc2 = fit_temperature(FIT_TEMPS, [at_corner[temp][2] for temp in FIT_TEMPS], tfit)
    ends = {row[1]: row[2] for row in core_rows if row[0] == tfit and row[1] in SUPPLY_ENDS}
    if len(ends) != 2:
        raise BenchDataError("no core records at both supply ends")
    kvdd = supply_coefficient(SUPPLY_ENDS[0], ends[SUPPLY_ENDS[0]], SUPPLY_ENDS[1], ends[SUPPLY_ENDS[1]], imaster)

    params = {"imaster": imaster, "tfit": tfit, "tc1": tc1, "tc2": tc2, "vfit": vdd, "kvdd": kvdd}
    base = {int(row[1]): row for row in mirror_rows if row[0] == 0.0}
    raised = {int(row[1]): row for row in mirror_rows if row[0] == OUTPUT_STEP}
    if sorted(base) != list(range(1, OUTPUTS + 1)) or sorted(raised) != sorted(base):
        raise BenchDataError("mirror records missing for some output")
    imirror = at_corner[tfit][2]
    conductances, vsds = [], []
    for out in range(1, OUTPUTS + 1):
        params[f"ratio{out}"] = base[out][2] / imirror
        conductances.append((base[out][2] - raised[out][2]) / OUTPUT_STEP)
        vsds.append(base[out][3] - base[out][4])
    # a conductance at or below zero means the probes were stepped the wrong way, so the fit stops
    # rather than hand the model a clamped value
    for out, conductance in enumerate(conductances, start=1):
        if not conductance > 0:
            raise BenchDataError(f"output {out} conductance {1e9 * conductance:.4g} nS is not positive: "
                                 "a raised output probe must lower its current")
    params["gout"] = float(np.mean(conductances))
    if min(vsds) <= 0:
        raise BenchDataError(f"an output's source-drain voltage reads {min(vsds):.4g} V: "
                             "supply and output columns swapped")
    params["vsdfit"] = float(np.mean(vsds))
    return params


# AGREEMENT
def worst_error(rows):
    """(largest |model / transistor - 1| in %, its row) over the compare records."""
    worst, where = -1.0, None
    for row in rows:
        transistor, model = row[3], row[4]
        if transistor <= 0:
            raise BenchDataError(f"transistor output {int(row[2])} is not positive at {row[0]} C, {row[1]} V")
        error = 100 * abs(model / transistor - 1)
        if error > worst:
            worst, where = error, row
    return worst, where


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        if not OSDI.is_file():
            raise BenchDataError(f"no compiled model at {OSDI}: run make model")
        core_rows = records(simulate(folder, "core", core_deck(header, netlist, vdd)), "core", 2, 2)
        middle = next(row for row in core_rows if row[0] == FIT_TEMPS[1] and row[1] == vdd)
        mirror_rows = records(simulate(folder, "mirror", mirror_deck(header, netlist, middle[2], middle[3])),
                              "mirror", 2, 3)
        params = fit(core_rows, mirror_rows, vdd)
        card = folder / MODEL_CARD
        card.write_text(model_card(params))
        supplies = sorted({vdd, *SUPPLY_ENDS})
        compare_rows = records(simulate(folder, "compare", compare_deck(header, netlist, card, supplies)),
                               "compare", 3, 2)
        if len(compare_rows) != len(supplies) * len(CHECK_TEMPS) * OUTPUTS:
            raise BenchDataError(f"{len(compare_rows)} compare records, not {len(supplies) * len(CHECK_TEMPS) * OUTPUTS}")
        error, where = worst_error(compare_rows)
    except (OSError, BenchDataError, StopIteration) as err:
        print(f"fit.py: {err or 'no core record at the middle temperature'}", file=sys.stderr)
        return 1

    print("model fitted from the core and mirror blocks (transistors), then run against the whole generator")
    print(f"fit_imaster_ua = {1e6 * params['imaster']:.8g}")
    print(f"fit_tc1_ppm = {1e6 * params['tc1']:.8g}")
    print(f"fit_tc2_ppm = {1e6 * params['tc2']:.8g}")
    print(f"fit_kvdd_pct = {100 * params['kvdd']:.8g}")
    for out in range(1, OUTPUTS + 1):
        print(f"fit_ratio{out} = {params[f'ratio{out}']:.8g}")
    print(f"fit_gout_ns = {1e9 * params['gout']:.8g}")
    print(f"fit_vsd_v = {params['vsdfit']:.8g}")
    for row in compare_rows:
        print(f"{row[0]:g} C {row[1]:g} V output {int(row[2])}: transistors {1e6 * row[3]:.4f} uA, "
              f"model {1e6 * row[4]:.4f} uA")
    print(f"largest difference at {where[0]:g} C, {where[1]:g} V, output {int(where[2])} (model)")
    print(f"iout_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
