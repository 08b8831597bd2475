#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter, NullFormatter  # noqa: E402
import numpy as np  # noqa: E402

CURVE = "supply_rejection.dat"
COLUMNS = ["frequency", "curve1", "curve2", "curve3", "curve4"]
LIMIT_UAV = 2.0
BAND_HZ = 1e7
SIZE_IN = (6.4, 4.2)
DPI = 100
COLORS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "fs": "tab:green", "sf": "tab:purple"}


class PlotDataError(Exception):
    pass


# INPUT FILES
def read_curve(path):
    """Frequency in Hz and the largest of the four outputs in uA/V, from the bench's wrdata file."""
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise PlotDataError(f"cannot read {path}: {err}")
    if not lines or lines[0].split() != COLUMNS:
        raise PlotDataError(f"{path}: expected the columns {' '.join(COLUMNS)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError as err:
        raise PlotDataError(f"{path}: {err}")
    if data.shape[1] != len(COLUMNS) or len(data) < 2:
        raise PlotDataError(f"{path}: expected {len(COLUMNS)} columns in at least two rows")
    frequency, outputs = data[:, 0], data[:, 1:]
    if not np.all(np.isfinite(data)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PlotDataError(f"{path}: frequency not positive and increasing, or a value not finite")
    if np.any(outputs < 0):
        raise PlotDataError(f"{path}: a negative magnitude")
    return frequency, outputs.max(axis=1)


def run_label(folder):
    """Corner and temperature from a run folder name such as ss_temp_-20."""
    match = re.fullmatch(r"([a-z]+)_temp_(-?\d+)", folder.name)
    if not match:
        raise PlotDataError(f"{folder}: not a corner and temperature run folder")
    return match.group(1), int(match.group(2))


def read_runs(runs):
    folders = sorted(path for path in runs.iterdir() if path.is_dir()) if runs.is_dir() else []
    if not folders:
        raise PlotDataError(f"{runs}: no run folders")
    return {run_label(folder): read_curve(folder / CURVE) for folder in folders}


# FIGURE
def plot(curves, output):
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for (corner, temp), (frequency, current) in sorted(curves.items()):
        style = "-" if temp < 27 else "--"
        axes.loglog(frequency, current, style, color=COLORS.get(corner, "gray"), label=f"{corner} {temp} C")
    axes.axhline(LIMIT_UAV, color="gray", linewidth=0.8)
    axes.axvline(BAND_HZ, color="gray", linewidth=0.8, linestyle=":")
    axes.set_xlabel("ripple frequency (Hz)")
    axes.set_ylabel("output current per volt (uA/V)")
    limits = axes.get_ylim()
    axes.set_yticks([0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100])
    axes.set_ylim(limits)
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: supply_rejection_plot.py RUNS OUTPUT.png")
    try:
        curves = read_runs(Path(argv[1]))
    except PlotDataError as err:
        raise SystemExit(f"no plot: {err}")
    plot(curves, Path(argv[2]))


if __name__ == "__main__":
    main(sys.argv)
