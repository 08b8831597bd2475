#!/usr/bin/env python3
"""Generates the start-up waveform PNG of the design notes from one start-up or dip run folder."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import settle  # noqa: E402

NODES = [("v(vdd)", "VDD"), ("v(xdut.vgm)", "VGM"), ("v(xdut.vgf)", "VGF"), ("v(xdut.byp)", "BYP")]
SIZE_IN = (6.4, 4.8)
DPI = 100
SPAN_US = (-30.0, 60.0)  # around t0


def plot(folder, output, title):
    values, finals = settle.read_settings(folder / settle.FINALS)
    time, waves, nodes = settle.read_columns(folder / settle.WAVES, len(finals))
    missing = [name for name, _ in NODES if name not in nodes]
    if missing:
        raise settle.BenchDataError(f"{folder}: no {', '.join(missing)} in {settle.WAVES}")
    t0 = values["t0_s"]
    shown = (time - t0 >= SPAN_US[0] * 1e-6) & (time - t0 <= SPAN_US[1] * 1e-6)
    micro = (time[shown] - t0) * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN)
    for name, label in NODES:
        upper.plot(micro, nodes[name][shown], label=label)
    upper.set_ylabel("V")
    upper.legend(loc="lower right", ncol=4, fontsize="small")
    upper.set_title(title, fontsize="medium")

    lower.plot(micro, waves[shown, 0] * 1e6, color="black", label="IOUT1")
    for edge in (1 - settle.BAND, 1 + settle.BAND):
        lower.axhline(finals[0] * edge * 1e6, color="grey", linestyle=":", linewidth=0.8)
    lower.set_ylabel("uA")
    lower.set_xlabel("time from t0 (us)")
    lower.legend(loc="lower right", fontsize="small")
    for axis in (upper, lower):
        axis.axvline(0.0, color="grey", linewidth=0.8)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def main(arguments):
    if len(arguments) != 3:
        print("usage: startup_plot.py RUN_FOLDER OUTPUT.png TITLE", file=sys.stderr)
        return 2
    try:
        plot(Path(arguments[0]), arguments[1], arguments[2])
    except settle.BenchDataError as err:
        print(f"startup_plot.py: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
