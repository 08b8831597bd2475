import math
import os
import sys
from pathlib import Path

OUTPUTS = 4
TOTAL = "onoise_total"
RSS_TOLERANCE = 0.01

# block of each device, by instance path, first match wins
GROUPS = [
    ("mirror", ("xdut.xmirror.",)),
    ("rf", ("rnz",)),
    ("filter", ("xdut.xfilter.",)),
    ("core", ("xdut.xcore.",)),
    ("startup", ("xdut.xstart.",)),
    ("replica", ("xr1.", "xr2.", "xr3.", "xr4.")),
]
OTHER = "other"  # supply resistor


class BenchDataError(Exception):
    pass


# INPUT FILES
def read_totals(path):
    """{name: integrated rms} of the onoise lines that ngspice's print all writes in the noise2 plot."""
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise BenchDataError(f"cannot read {path}: {err}")
    totals = {}
    for line in lines:
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith(TOTAL):
            continue
        try:
            totals[name] = float(value)
        except ValueError:
            raise BenchDataError(f"{path.name}: bad line {line!r}")
    if TOTAL not in totals:
        raise BenchDataError(f"{path.name}: no {TOTAL}")
    return totals


def device_totals(totals):
    """Per-device totals, without the grand total and each device's own components.

    ngspice names a component after its device, with '.' (MOSFET) or '_' (resistor) and a suffix."""
    names = sorted(name for name in totals if name != TOTAL)
    devices = {}
    for name in names:
        owner = next((other for other in devices if name.startswith(other) and name[len(other)] in "._"), None)
        if owner is None:
            devices[name] = totals[name]
    return devices


# BREAKDOWN
def group_of(device):
    # onoise_total.m.xdut.xcore.xm1_1.msky130_fd_pr__nfet_01v8_lvt, onoise_total_r.xdut.xfilter.xrf.rend1
    # or onoise_total_rnz, the bench's source of RF's body noise
    path = device[len(TOTAL) + 1:].split(".", 1)[-1]
    for group, prefixes in GROUPS:
        if path.startswith(prefixes):
            return group
    return OTHER


def breakdown(devices):
    """Integrated rms of each group, adding the devices' powers."""
    power = {group: 0.0 for group, _ in GROUPS}
    power[OTHER] = 0.0
    for device, rms in devices.items():
        power[group_of(device)] += rms**2
    return {group: math.sqrt(value) for group, value in power.items()}


def check(totals, devices):
    # RF's body is silent in .noise, so the bench adds its thermal noise through RNZ
    if not any(group_of(name) == "rf" and rms > 0 for name, rms in devices.items()):
        raise BenchDataError("RF's body noise source RNZ is missing or silent")
    rss = math.sqrt(sum(rms**2 for rms in devices.values()))
    if abs(rss / totals[TOTAL] - 1.0) > RSS_TOLERANCE:
        raise BenchDataError(f"devices add up to {rss:.4g} A rms against a total of {totals[TOTAL]:.4g} A rms")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    lines = []
    try:
        for output in range(1, OUTPUTS + 1):
            totals = read_totals(folder / f"noise_iout{output}.txt")
            devices = device_totals(totals)
            check(totals, devices)
            for group, rms in breakdown(devices).items():
                lines.append(f"noise_{group}_na = {rms * 1e9:.6g}")
    except BenchDataError as err:
        print(f"noise_sources.py: {err}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
