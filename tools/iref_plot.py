#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff", "fs", "sf")
SUPPLY = "1.8"
TARGET_UA = 20.0
SIZE_IN = (6.4, 3.6)
DPI = 100
COLORS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "fs": "tab:green", "sf": "tab:purple"}

UNTRIMMED = re.compile(r"IREF at the reset code (\d+) over temperature, ([\d.]+) V:$")
TRIMMED = re.compile(r"IREF at code (\d+) over temperature and supply:$")
UNTRIMMED_POINT = re.compile(r"^  (-?[\d.]+) C: ([\d.]+) uA$")
TRIMMED_POINT = re.compile(r"^  (-?[\d.]+) C, ([\d.]+) V: ([\d.]+) uA$")


class PlotDataError(Exception):
    pass


# INPUT
def read_log(path):
    """(untrimmed, trimmed, code): IREF in uA against temperature at the reset code and at the
    code found, both at 1.8 V, from the trim bench's printed output."""
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise PlotDataError(f"cannot read {path}: {err}")
    untrimmed, trimmed, code, block = {}, {}, None, None
    for line in lines:
        if UNTRIMMED.match(line):
            block = "untrimmed"
            continue
        match = TRIMMED.match(line)
        if match:
            block, code = "trimmed", int(match.group(1))
            continue
        if block == "untrimmed" and line.startswith("  "):
            point = UNTRIMMED_POINT.match(line)
            if not point:
                raise PlotDataError(f"{path}: bad line {line!r}")
            untrimmed[float(point.group(1))] = float(point.group(2))
        elif block == "trimmed" and line.startswith("  "):
            point = TRIMMED_POINT.match(line)
            if not point:
                raise PlotDataError(f"{path}: bad line {line!r}")
            if point.group(2) == SUPPLY:
                trimmed[float(point.group(1))] = float(point.group(3))
        else:
            block = None
    if len(untrimmed) < 2 or len(trimmed) < 2 or code is None:
        raise PlotDataError(f"{path}: no temperature sweep before and after trim")
    if sorted(untrimmed) != sorted(trimmed):
        raise PlotDataError(f"{path}: the sweeps before and after trim have different temperatures")
    return untrimmed, trimmed, code


def read_run(run):
    """{corner: (untrimmed, trimmed, code)} from a run folder of the trim bench, every corner."""
    return {corner: read_log(Path(run) / "spec" / "iref_trim" / corner / "command.log") for corner in CORNERS}


# PLOT
def plot(curves, path):
    figure, (before, after) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI, sharey=True)
    for corner, (untrimmed, trimmed, code) in curves.items():
        temps = sorted(untrimmed)
        before.plot(temps, [untrimmed[t] for t in temps], "o-", color=COLORS[corner], label=corner)
        after.plot(temps, [trimmed[t] for t in temps], "o-", color=COLORS[corner], label=f"{corner}, code {code}")
    for axes, title in ((before, "before trim (code 32)"), (after, "after trim at 27 C")):
        axes.axhline(TARGET_UA, color="grey", linewidth=0.8)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3)
    before.set_ylabel(f"IREF at {SUPPLY} V (uA)")
    after.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print("usage: iref_plot.py RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    try:
        curves = read_run(argv[0])
    except PlotDataError as err:
        print(f"iref_plot.py: {err}", file=sys.stderr)
        return 1
    plot(curves, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
