#!/usr/bin/env python3
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import mismatch_stats  # noqa: E402
import settle  # noqa: E402
from runlog import RunLogError as PlotDataError, read_figures, read_run_point  # noqa: E402

# RUN FOLDERS
# one signoff sim --out folder each, under the folder given on the command line
TEMPERATURE_RUNS = "main_temp"
SUPPLY_RUNS = "main_vdd"
TYPICAL_RUNS = "typical"
MISMATCH_RUNS = "mismatch"

# FIGURE STYLE
SIZE_IN = (6.4, 4.2)
DPI = 100
COLORS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "fs": "tab:green"}
FAST_WINDOW_US = 50.0  # the outputs are flat long before the 1 us ramp run ends
HISTOGRAM_BINS = 30
RMS_TOLERANCE = 0.02

# INPUT FILES
def read_spectrum(path):
    """Frequency in Hz and density in A/sqrt(Hz) from a two-column wrdata file."""
    # no comment character: loadtxt would cut a line at a '#' and read what is left as a number
    try:
        text = path.read_text()
        data = np.loadtxt(text.splitlines(), ndmin=2, comments=None) if text.strip() else np.empty((0, 2))
    except (OSError, ValueError) as err:
        raise PlotDataError(f"cannot read {path}: {err}")
    if data.shape[1] != 2 or len(data) < 2:
        raise PlotDataError(f"{path}: expected frequency and density in at least two rows")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PlotDataError(f"{path}: frequency not positive and increasing, or a value not finite")
    if np.any(density < 0):
        raise PlotDataError(f"{path}: negative density")
    return frequency, density


def read_sources(folder):
    """Which netlists a signoff sim --out folder ran: 'schematic', or the extracted blocks and the rest."""
    paths = sorted((folder / "netlists").glob("*.spice"))
    if not paths:
        raise PlotDataError(f"no netlists under {folder}")
    extracted = []
    schematic = []
    for path in paths:
        name = path.name.removesuffix(".spice")
        if name.endswith(".schematic"):
            schematic.append(name.removesuffix(".schematic"))
        else:
            extracted.append(name)
    if set(extracted) & set(schematic):
        raise PlotDataError(f"{folder}: a block is there both extracted and as a schematic")
    if not extracted:
        return "schematic"
    label = f"{', '.join(extracted)} extracted"
    if schematic:
        label += f"; {', '.join(schematic)} schematic"
    return label


def read_corner_supplies(config, root=ROOT):
    """{corner: vdd} of a signoff configuration, included files first; include paths are from root."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise PlotDataError(f"cannot read {config}: {err}")
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    supplies = {}
    for name in includes:
        supplies.update(read_corner_supplies(root / name, root))
    for corner in data.get("corner", []):
        try:
            supplies[corner["name"]] = float(corner["vdd"])
        except (KeyError, TypeError, ValueError):
            raise PlotDataError(f"{config}: a corner without a name or supply")
    return supplies


# RUNS
def collect_runs(folder, bench):
    """{(corner, vdd, temperature): run folder} of one bench in a signoff sim --out folder."""
    runs = {}
    for deck in sorted((folder / "spec" / bench).glob("*/run.sp")):
        point = read_run_point(deck)
        if point in runs:
            raise PlotDataError(f"{folder}: two {bench} runs at {point}")
        runs[point] = deck.parent
    if not runs:
        raise PlotDataError(f"no {bench} runs under {folder}")
    return runs


def single_run(folder, bench):
    runs = collect_runs(folder, bench)
    if len(runs) != 1:
        raise PlotDataError(f"{folder}: expected one {bench} run, found {len(runs)}")
    return next(iter(runs.items()))


def temperature_series(runs, corner, vdd, name):
    """Temperatures and the first printed value of a figure, one corner at one supply."""
    temperatures = sorted(temp for (where, supply, temp) in runs if where == corner and supply == round(vdd, 3))
    if len(temperatures) < 2:
        raise PlotDataError(f"fewer than two temperatures for {corner} at {vdd} V")
    values = [read_figures(runs[(corner, round(vdd, 3), temp)] / "run.log", [name])[name][0] for temp in temperatures]
    return np.array(temperatures), np.array(values)


def supply_series(runs, name):
    """Supplies and the first printed value of a figure, from runs at one corner and temperature."""
    if len({(corner, temp) for corner, _, temp in runs}) != 1:
        raise PlotDataError("supply runs must share one corner and temperature")
    points = sorted(runs, key=lambda point: point[1])
    values = [read_figures(runs[point] / "run.log", [name])[name][0] for point in points]
    return np.array([point[1] for point in points]), np.array(values)


def read_startup(run):
    """Time, the output currents and t0 of a start-up run, through the bench's own readers."""
    try:
        t0, finals = settle.read_finals(run / settle.FINALS)
        time, waves = settle.read_waves(run / settle.WAVES, len(finals))
    except settle.BenchDataError as err:
        raise PlotDataError(f"{run}: {err}")
    return time, waves, t0, finals


def read_mismatch(folder):
    """Per-sample figures of a mismatch run, through mismatch_stats' reader."""
    logs = sorted((folder / "spec" / "mismatch").glob("*_sample_*/run.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) < 2:
        raise PlotDataError(f"fewer than two mismatch samples under {folder}")
    try:
        return [mismatch_stats.read_sample(path) for path in logs]
    except mismatch_stats.RecordError as err:
        raise PlotDataError(str(err))


# COMPUTED FIGURES
def filter_pole_hz(time_constant_us):
    return 1e6 / (2 * math.pi * time_constant_us)


def integrated_rms_na(frequency, density):
    return 1e9 * math.sqrt(np.trapezoid(density ** 2, frequency))


def check_rms(frequency, density, printed_na):
    """The spectrum must integrate to the rms that the bench printed, or it is not that output's density."""
    integrated = integrated_rms_na(frequency, density)
    if abs(integrated / printed_na - 1) > RMS_TOLERANCE:
        raise PlotDataError(f"spectrum integrates to {integrated:.4g} nA, the bench printed {printed_na:.4g} nA")
    return integrated


# DRAWING
def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE_IN, dpi=DPI)
    return figure, axes


def save(figure, path, source):
    figure.text(0.01, 0.01, f"Netlist: {source}", fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}")


def log_label(value, _):
    mantissa = value / 10 ** math.floor(math.log10(value))
    return f"{value:g}" if min(abs(mantissa - step) for step in (1, 2, 5)) < 1e-6 else ""


def corner_label(corner, vdd):
    return f"{corner}, {vdd:g} V"


def plot_temperature(folder, supplies, name, ylabel, title, path):
    runs = collect_runs(folder, "main")
    figure, axes = new_figure()
    for corner, vdd in supplies.items():
        temperatures, values = temperature_series(runs, corner, vdd, name)
        axes.plot(temperatures, values, "o-", color=COLORS.get(corner), label=corner_label(corner, vdd))
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path, read_sources(folder))


def plot_supply(folder, path):
    runs = collect_runs(folder, "main")
    supplies, values = supply_series(runs, "iout1_ua")
    corner, _, temp = next(iter(runs))
    figure, axes = new_figure()
    axes.plot(supplies, values, "o-", color=COLORS.get(corner))
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("Output 1 current (uA)")
    axes.set_title(f"Output current against supply, {corner}, {temp:g} C")
    axes.grid(True, alpha=0.3)
    save(figure, path, read_sources(folder))


def plot_noise(folder, path):
    (corner, vdd, temp), run = single_run(folder, "noise")
    frequency, density = read_spectrum(run / "noise_spectrum1.txt")
    printed = read_figures(run / "run.log", ["iout_rms_na", "rf_mohm"])
    rms = check_rms(frequency, density, printed["iout_rms_na"][0])
    _, startup = single_run(folder, "startup_fast")
    time_constant_us = read_figures(startup / "run.log", ["rf_c_us"])["rf_c_us"][0]
    pole = filter_pole_hz(time_constant_us)

    figure, axes = new_figure()
    axes.loglog(frequency, density * 1e12, color="black", label=f"output 1, {rms:.2f} nA rms, 1 kHz to 10 MHz")
    axes.axvline(pole, color="tab:blue", linestyle="--",
                 label=f"filter pole {pole / 1e3:.2f} kHz (RF {printed['rf_mohm'][0]:.2f} MOhm, {time_constant_us:.0f} us)")
    axes.set_xlabel("Frequency (Hz)")
    axes.yaxis.set_major_formatter(FuncFormatter(log_label))
    axes.yaxis.set_minor_formatter(FuncFormatter(log_label))
    axes.set_ylabel("Output current noise (pA/sqrt(Hz))")
    axes.set_title(f"Output current noise density, {corner_label(corner, vdd)}, {temp:g} C")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path, read_sources(folder))


def plot_startup(folder, path):
    figure, axes = new_figure(columns=2)
    for panel, (bench, ramp, scale, unit) in zip(axes, (("startup_fast", "1 us", 1e6, "us"),
                                                         ("startup_slow", "1 ms", 1e3, "ms"))):
        (corner, vdd, temp), run = single_run(folder, bench)
        time, waves, t0, finals = read_startup(run)
        settle_us = read_figures(run / "post.log", ["settle_us"])["settle_us"][0]
        for index, style in enumerate(("-", "--", "-.", ":")):
            panel.plot(time * scale, waves[:, index] * 1e6, style, label=f"IOUT{index + 1}")
        final = finals.mean() * 1e6
        for edge in (1 - settle.BAND, 1 + settle.BAND):
            panel.axhline(final * edge, color="gray", linewidth=0.6)
        panel.axvline(t0 * scale, color="gray", linestyle="--", linewidth=0.8)
        if bench == "startup_fast":
            panel.set_xlim(0, FAST_WINDOW_US)
        panel.set_xlabel(f"Time ({unit})")
        panel.set_title(f"{ramp} ramp: {settle_us:.1f} us to settle", fontsize=10)
        panel.grid(True, alpha=0.3)
    axes[0].set_ylabel("Output current (uA)")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"Start-up from zero, {corner_label(corner, vdd)}, {temp:g} C\n"
                    f"dashed: source at 1.62 V, where settling is counted from; grey: 10% band", fontsize=9)
    save(figure, path, read_sources(folder))


def plot_mismatch(folder, path):
    samples = read_mismatch(folder)
    figure, axes = new_figure(columns=2)
    for panel, (name, label) in zip(axes, (("gmr_dev_pct", "gm times RS, output 1, deviation (%)"),
                                           ("delta_pct", "(I1 - I2) over their mean (%)"))):
        values = [sample[name] for sample in samples]
        count, mean, sigma, low, high = mismatch_stats.statistics(values)
        panel.hist(values, bins=HISTOGRAM_BINS, color="tab:blue", alpha=0.8)
        for edge in (low, high):
            panel.axvline(edge, color="black", linestyle="--", linewidth=0.8)
        margin = 0.05 * (high - low)
        panel.set_xlim(min(low, min(values)) - margin, max(high, max(values)) + margin)
        panel.set_xlabel(label)
        panel.set_title(f"mean {mean:.2f}%, sigma {sigma:.2f}%", fontsize=10)
        panel.grid(True, alpha=0.3)
    axes[0].set_ylabel("Samples")
    figure.suptitle(f"Mismatch, {count} fixed-seed samples at tt (dashed: mean plus and minus 3 sigma)", fontsize=10)
    save(figure, path, read_sources(folder))


def main(argv):
    if len(argv) != 4:
        print("usage: tools/datasheet_plots.py CONFIG RUNS OUT", file=sys.stderr)
        return 2
    config, runs, out = argv[1], Path(argv[2]), Path(argv[3])
    try:
        supplies = read_corner_supplies(config)
        if not supplies:
            raise PlotDataError(f"{config}: no corners")
        plot_temperature(runs / TEMPERATURE_RUNS, supplies, "gmr_dev_pct", "gm times RS, output 1, deviation (%)",
                         "gm times RS against temperature, each corner at its supply", out / "ds_gmr_temperature.png")
        plot_temperature(runs / TEMPERATURE_RUNS, supplies, "iout1_ua", "Output 1 current (uA)",
                         "Output current against temperature, each corner at its supply",
                         out / "ds_iout_temperature.png")
        plot_supply(runs / SUPPLY_RUNS, out / "ds_iout_supply.png")
        plot_noise(runs / TYPICAL_RUNS, out / "ds_noise.png")
        plot_startup(runs / TYPICAL_RUNS, out / "ds_startup.png")
        plot_mismatch(runs / MISMATCH_RUNS, out / "ds_mismatch.png")
    except PlotDataError as err:
        print(f"datasheet_plots.py: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
