import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "saturation.inc"
TOP = ROOT / "cells" / "bias_top.spice"
OPEN = "bias_open"
JUDGED = ("bias_core", "bias_mirror", "bias_iref")
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?", re.I)
REPLICAS = [(f"xr{n}.xp", "sky130_fd_pr__pfet_01v8_lvt") for n in range(1, 5)] + \
           [(f"xr{n}.xn", "sky130_fd_pr__nfet_01v8_lvt") for n in range(1, 5)]
BOLTZMANN_OVER_Q = 8.617333e-5  # V/K
WEAK = 4  # a device in weak inversion needs VDS of 4 kT/q

# SWITCHES
# The power-down switches of bias_core (XPBN, XPNC, XPBP, XPCP, XPGM) and bias_iref (XSG, XSP, XSS,
# XSN and the base units' XNBS), and bias_iref's trim switches XNS0 to XNS5, are off or fully on
# and carry no bias current. Extraction renumbers devices, so a switch is told by its gate
SWITCHES = ("xpbn", "xpnc", "xpbp", "xpcp", "xpgm", "xsg", "xsp", "xss", "xsn", "xnbs") + \
           tuple(f"xns{bit}" for bit in range(6))
SWITCH_GATES = ("ena", "eni", "enab")
TRIM_GATE = re.compile(r"trim[0-5]", re.I)


class BenchDataError(Exception):
    pass


# NETLIST
def subcircuits(text):
    """{name: [instance lines]} of every .subckt in a SPICE text, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            found[name].append(words)
    return found


def devices(netlist, top):
    """[(path, model, nets)] of every MOS in the judged blocks that can carry current, as bias_open instantiates them."""
    blocks = subcircuits(netlist)
    opened = subcircuits(top).get(OPEN)
    if opened is None:
        raise BenchDataError(f"no subcircuit {OPEN} in the top cell file")
    found = []
    for words in opened:
        instance, block = words[0].lower(), words[-1].lower()
        if block not in JUDGED:
            continue
        if block not in blocks:
            raise BenchDataError(f"the netlist has no subcircuit {block}")
        for device in blocks[block]:
            model = next((word for word in device[1:] if "=" not in word and MOS.fullmatch(word)), None)
            if device[0][0].lower() == "x" and model:
                nets = device[1:device.index(model)]
                name = device[0].lower()
                if is_switch(nets):
                    continue
                if name in SWITCHES:
                    raise BenchDataError(f"switch {name} has its gate on {nets[1]}, not an enable or a TRIM bit")
                if nets[0] != nets[2]:  # drain and source on one net: a dummy, which carries no current
                    found.append((f"{instance}.{name}", model.lower(), nets))
    judged = {words[-1].lower() for words in opened} & set(JUDGED)
    if judged != set(JUDGED):
        raise BenchDataError(f"{OPEN} instantiates {sorted(judged)}, not every one of {list(JUDGED)}")
    if not found:
        raise BenchDataError("no MOS device in the judged blocks")
    return found


def is_switch(nets):
    return nets[1].lower() in SWITCH_GATES or bool(TRIM_GATE.fullmatch(nets[1]))


def trim_groups(netlist, top):
    """{switch path: (model, [unit paths])} of every trim switch in the judged blocks.

    The trim switches share one net, so each switch's other channel net is its group's own, and
    every other MOS with its drain or source there is a unit of that group."""
    blocks = subcircuits(netlist)
    opened = subcircuits(top).get(OPEN)
    if opened is None:
        raise BenchDataError(f"no subcircuit {OPEN} in the top cell file")
    groups = {}
    for words in opened:
        instance, block = words[0].lower(), words[-1].lower()
        if block not in JUDGED or block not in blocks:
            continue
        mos = []
        for device in blocks[block]:
            model = next((word for word in device[1:] if "=" not in word and MOS.fullmatch(word)), None)
            if device[0][0].lower() == "x" and model:
                mos.append((device[0].lower(), model.lower(), device[1:device.index(model)]))
        switches = [item for item in mos if TRIM_GATE.fullmatch(item[2][1])]
        if not switches:
            continue
        common = set.intersection(*({item[2][0], item[2][2]} for item in switches))
        if len(switches) < 2 or len(common) != 1:
            raise BenchDataError(f"the trim switches of {instance} do not share exactly one net")
        for name, model, nets in switches:
            own = ({nets[0], nets[2]} - common).pop()
            units = [f"{instance}.{other}" for other, _, pins in mos
                     if other != name and not is_switch(pins) and own in (pins[0], pins[2])]
            if not units:
                raise BenchDataError(f"trim switch {name} of {instance} has no units on {own}")
            groups[f"{instance}.{name}"] = (model, units)
    return groups


# DECK AND OUTPUT
def probe(path, model, quantity, top="xdut."):
    return f"@m.{top}{path}.m{model}[{quantity}]"


def deck(header, netlist, judged, switches=()):
    lines = ["Saturation margin of every bias device", f".include {header}", f".include {netlist}",
             f".include {BODY}", ".control", "op",
             "let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))",
             "if filter_gap > 1e-3",
             '  echo "no saturation figures: a false operating point, VGF - VGM = $&filter_gap V"',
             "  quit 1", "end"]
    for path, model, _ in judged:
        lines += [f"let vds = {probe(path, model, 'vds')}", f"let vdsat = {probe(path, model, 'vdsat')}",
                  f'echo "sat {path} $&vds $&vdsat"']
    for path, model in REPLICAS:
        lines += [f"let vds = {probe(path, model, 'vds', '')}", f"let vdsat = {probe(path, model, 'vdsat', '')}",
                  f'echo "sat {path} $&vds $&vdsat"']
    for path, model in switches:
        lines += [f"let vgs = {probe(path, model, 'vgs')}", f"let vth = {probe(path, model, 'vth')}",
                  f'echo "gate {path} $&vgs $&vth"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_output(text, paths, tag="sat"):
    """{path: (vds, vdsat)} in volts from the sat lines of the ngspice log, one for each path, or
    {path: (vgs, vth)} from the gate lines."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        try:
            values[words[1]] = (float(words[2]), float(words[3]))
        except (IndexError, ValueError):
            raise BenchDataError(f"bad line {line!r}")
    missing = [path for path in paths if path not in values]
    if missing:
        raise BenchDataError(f"no figures for {len(missing)} devices, first {missing[0]}")
    return values


def switched_off(groups, gates):
    """Units of the trim groups whose switch is off (VGS below its VTH) at the operating point."""
    off = set()
    for path, (_, units) in groups.items():
        vgs, vth = gates[path]
        if vgs < vth:
            off.update(units)
    return off


# MARGINS
def margin_mv(vds, vdsat, temp_c):
    """|VDS| less the larger of VDSAT and 4 kT/q, in mV.

    BSIM4 gives both in the device's own polarity, and an extracted device may have its drain and
    source swapped, which makes VDS negative for the same bias."""
    floor = WEAK * BOLTZMANN_OVER_Q * (temp_c + 273.15)
    return 1000 * (abs(vds) - max(abs(vdsat), floor))


def worst(margins):
    """(path, margin) of the smallest margin."""
    return min(margins.items(), key=lambda item: item[1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    try:
        netlist, top = Path(os.environ["SIGNOFF_NETLIST"]).read_text(), TOP.read_text()
        judged = devices(netlist, top)
        groups = trim_groups(netlist, top)
        switches = [(path, model) for path, (model, _) in groups.items()]
        path = folder / "saturation.sp"
        path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], judged, switches))
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
        (folder / "saturation.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)\b", done.stdout + done.stderr):
            raise BenchDataError(f"ngspice failed, see {folder / 'saturation.log'}")
        values = read_output(done.stdout, [item[0] for item in judged] + [item[0] for item in REPLICAS])
        off = switched_off(groups, read_output(done.stdout, list(groups), "gate"))
    except (OSError, BenchDataError) as err:
        print(f"saturation.py: {err}", file=sys.stderr)
        return 1

    margins = {}
    for path, model, nets in judged:
        if path in off:
            continue
        margins[path] = margin_mv(*values[path], temp_c)
        vds, vdsat = values[path]
        print(f"device {path} {model} {' '.join(nets)}: vds {1000 * vds:.1f} mV, vdsat {1000 * vdsat:.1f} mV")
        print(f"margin_mv = {margins[path]:.6g}")
    for path, _ in REPLICAS:
        print(f"replica_margin_mv = {margin_mv(*values[path], temp_c):.6g}")
    name, least = worst(margins)
    print(f"least margin {least:.1f} mV at {name}, {len(margins)} devices judged, "
          f"{len(off)} trim units of switches that are off left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
