import argparse
import csv
import math
import re
import sys
from datetime import datetime
from pathlib import Path

import numpy as np
from scipy import integrate

from runlog import RunLogError as BudgetError, read_figures, read_once

# CHANNEL
# "MexSIC, a Data Acquisition Channel for SiPMs": the high-gain path's transresistance and its lower
# and upper cutoffs come from section III-A (transimpedance amplifier), and the modulator's largest
# stable peak, -6 dB of VDD/2, from section IV-A
HIGH_GAIN_OHM = 13.3e3
REFERENCE_V = 0.9
STABLE_FRACTION = 10 ** (-6 / 20)
TARGET_ENOB = 6.1
CHANNEL_LOW_HZ = 1.0  # below the high-gain path's 1.34 Hz lower cutoff
CHANNEL_BANDWIDTH_HZ = 1.57e9  # the high-gain path's upper cutoff
SHOWN_BANDWIDTHS_HZ = (10e6, 100e6, CHANNEL_BANDWIDTH_HZ)

# MODULATOR
CLOCK_HZ = 10e6
OSR = 50
BAND_HZ = CLOCK_HZ / (2 * OSR)

# NOISE BENCH
ROW_LOW_HZ = 1e3  # band of the noise row, which the wide spectrum must reproduce
ROW_HIGH_HZ = 10e6
ROW_TOLERANCE = 0.02

# RUN FOLDER
OUTPUTS = 4
SPREAD_ROW = "gmr_spread"
TYPICAL_ROW = "gmr_typical"
NOISE_ROW = "noise"
SPECTRUM_FILE = "noise_wide{output}.txt"
MISMATCH_FIGURE = "gmr_dev_pct"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")
EDGE_TOLERANCE = 1e-6


# INPUTS
def read_values(run):
    """{row: [(where, value)]} from the run's spec/values.csv."""
    path = run / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as err:
        raise BudgetError(f"cannot read {path}: {err.strerror}")
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        raise BudgetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise BudgetError(f"{path}:{number}: {len(fields)} fields in {','.join(fields)!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise BudgetError(f"{path}:{number}: bad value {fields[2]!r}")
        if not math.isfinite(value):
            raise BudgetError(f"{path}:{number}: value {fields[2]!r}")
        values.setdefault(fields[0], []).append((fields[1], value))
    return values


def row_values(values, row, path):
    if row not in values:
        raise BudgetError(f"{path}: no row {row}")
    return values[row]


def where_folder(where):
    # "ss temp=85 vdd=1.98" runs in ss_temp_85_vdd_1.98
    return where.replace("=", "_").replace(" ", "_")


def read_spectrum(path, bandwidth):
    """Frequency (Hz) and output noise density (A/sqrt(Hz)) written by the noise bench, which must
    span the channel's lower cutoff to its bandwidth."""
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise BudgetError(f"cannot read {path}: {err.strerror}")
    points = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            points.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise BudgetError(f"{path}:{number}: bad line {line.strip()!r}")
    if len(points) < 2:
        raise BudgetError(f"{path}: fewer than two points")
    frequency, density = np.array(points).T
    if not np.all(np.isfinite(points)) or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise BudgetError(f"{path}: frequencies must rise and densities be positive")
    if frequency[0] > CHANNEL_LOW_HZ * (1 + EDGE_TOLERANCE) or frequency[-1] < bandwidth * (1 - EDGE_TOLERANCE):
        raise BudgetError(f"{path}: spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                          f"not {CHANNEL_LOW_HZ:g} Hz to {bandwidth:.4g} Hz")
    return frequency, density


def read_spectra(run, values, bandwidth):
    """[(label, frequency, density)] for every output at every corner and temperature of the noise row.

    The row prints one figure an output, 1 kHz to 10 MHz, and each spectrum must give the same
    figure over that band, so that a spectrum from the wrong sweep or output cannot pass."""
    rows = {}
    for where, value in row_values(values, NOISE_ROW, run / "spec" / "values.csv"):
        rows.setdefault(where, []).append(value)
    spectra = []
    for where, printed in rows.items():
        if len(printed) != OUTPUTS:
            raise BudgetError(f"{len(printed)} values of {NOISE_ROW} at {where}, not {OUTPUTS}")
        folder = run / "spec" / "noise" / where_folder(where)
        for output in range(1, OUTPUTS + 1):
            path = folder / SPECTRUM_FILE.format(output=output)
            frequency, density = read_spectrum(path, bandwidth)
            row_na = 1e9 * math.sqrt(band_power(frequency, density, ROW_LOW_HZ, ROW_HIGH_HZ))
            if abs(row_na / printed[output - 1] - 1) > ROW_TOLERANCE:
                raise BudgetError(f"{path}: {row_na:.4g} nA from 1 kHz to 10 MHz against "
                                  f"{printed[output - 1]:.4g} nA printed by the noise bench")
            spectra.append((f"{where}, output {output}", frequency, density))
    return spectra


def read_transimpedance(log):
    """[1/(gm_n + gm_p)] in ohms of each output, from rs_ohm and the gmr lines of a main bench log."""
    figures = read_figures(log, ["rs_ohm", "gmr"])
    if len(figures["rs_ohm"]) != 1:
        raise BudgetError(f"{log}: rs_ohm printed {len(figures['rs_ohm'])} times")
    if len(figures["gmr"]) != OUTPUTS:
        raise BudgetError(f"{log}: {len(figures['gmr'])} values of gmr, not {OUTPUTS}")
    rs = figures["rs_ohm"][0]
    if rs <= 0 or min(figures["gmr"]) <= 0:
        raise BudgetError(f"{log}: rs_ohm and gmr must be positive")
    return [rs / gmr for gmr in figures["gmr"]]


def read_corner_transimpedance(run, values):
    """[(where, ohms)] of every output at the typical point and every point of the spread row."""
    csv_path = run / "spec" / "values.csv"
    wheres = [where for where, _ in row_values(values, TYPICAL_ROW, csv_path)]
    wheres += [where for where, _ in row_values(values, SPREAD_ROW, csv_path) if where not in wheres]
    found = []
    for where in wheres:
        log = run / "spec" / "main" / where_folder(where) / "run.log"
        found += [(where, ohms) for ohms in read_transimpedance(log)]
    return found


def read_sample_transimpedance(run):
    """[1/(gm_n + gm_p)] in ohms of every output of every main bench mismatch sample."""
    folder = run / "spec" / "main"
    logs = [path / "run.log" for path in folder.glob("tt_sample_*") if SAMPLE_FOLDER.match(path.name)]
    if len(logs) < 2:
        raise BudgetError(f"fewer than two main bench samples under {folder}")
    return np.array([ohms for log in sorted(logs) for ohms in read_transimpedance(log)])


def read_samples(run):
    """gm R deviation (%) of every mismatch sample, in sample order."""
    folder = run / "spec" / "mismatch"
    samples = []
    for path in folder.glob("tt_sample_*"):
        match = SAMPLE_FOLDER.match(path.name)
        if match:
            samples.append((int(match[1]), path / "run.log"))
    if not samples:
        raise BudgetError(f"no mismatch samples under {folder}")
    deviations = [read_once(log, [MISMATCH_FIGURE])[MISMATCH_FIGURE] for _, log in sorted(samples)]
    return np.array(deviations)


def netlist_sources(run):
    """{cell: 'extracted' or 'schematic'} from the netlists that the run simulated."""
    paths = sorted((run / "netlists").glob("*.spice"))
    if not paths:
        raise BudgetError(f"no netlists under {run / 'netlists'}")
    sources = {}
    for path in paths:
        first = path.read_text().split("\n", 1)[0]
        sources[path.name.split(".")[0]] = "extracted" if "extracted" in first else "schematic"
    return sources


def run_date(run):
    path = run / "spec" / "values.csv"
    return datetime.fromtimestamp(path.stat().st_mtime).strftime("%Y-%m-%d")


# TRANSIMPEDANCE
def extremes(pairs):
    """(lowest, highest) of (where, value) pairs."""
    if not pairs:
        raise BudgetError("no values")
    return min(pairs, key=lambda pair: pair[1]), max(pairs, key=lambda pair: pair[1])


def mismatch_spread(deviations):
    """Mean less and plus three sigma (%), with the sample sigma that signoff's 3sigma row takes."""
    if len(deviations) < 2:
        raise BudgetError("fewer than two mismatch samples")
    mean = float(np.mean(deviations))
    sigma = float(np.std(deviations, ddof=1))
    return mean - 3 * sigma, mean + 3 * sigma


def transimpedance_error(deviation):
    """Fractional change of 1/(gm R) for a fractional gm R deviation."""
    return 1 / (1 + deviation) - 1


def range_loss_bits(low, high):
    """Bits lost when the largest transimpedance (gm R low) must fit the modulator's range."""
    if low > high:
        raise BudgetError(f"gm R low {low} above high {high}")
    return math.log2((1 + high) / (1 + low))


def die_transimpedance(corners, samples, typical):
    """(lowest, highest) transimpedance of a die in ohms: the corner extremes, each moved by the
    mismatch spread of the samples about the typical value in the same direction."""
    if typical <= 0:
        raise BudgetError(f"typical transimpedance {typical} ohm")
    low, high = mismatch_spread(100 * (np.asarray(samples) / typical - 1))
    low, high = low / 100, high / 100
    lowest, highest = extremes(corners)
    return lowest[1] * (1 + low), highest[1] * (1 + high)


def ohm_range_loss_bits(lowest, highest):
    """Bits lost when the largest transimpedance in ohms must fit the modulator's range."""
    if not 0 < lowest <= highest:
        raise BudgetError(f"transimpedance {lowest} to {highest} ohm")
    return math.log2(highest / lowest)


# NOISE
def band_power(frequency, density, low, high):
    """Integral of density squared from low to high, power law between points (log-log)."""
    if not frequency[0] * (1 - EDGE_TOLERANCE) <= low < high <= frequency[-1] * (1 + EDGE_TOLERANCE):
        raise BudgetError(f"band {low:.4g} to {high:.4g} Hz lies outside the spectrum")
    inner = frequency[(frequency > low) & (frequency < high)]
    edges = np.concatenate(([low], inner, [high]))
    log_power = np.interp(np.log(edges), np.log(frequency), 2 * np.log(density))
    start, ratio = edges[:-1], edges[1:] / edges[:-1]
    slope = np.diff(log_power) / np.log(ratio)
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-9
    growth = np.where(flat, np.log(ratio), (ratio ** exponent - 1) / np.where(flat, 1, exponent))
    return float(np.sum(np.exp(log_power[:-1]) * start * growth))


def images(bandwidth):
    """[(low, high)] of every band round a multiple of the clock that sampling folds into the
    signal band, cut at the channel's bandwidth."""
    if not bandwidth > BAND_HZ:
        raise BudgetError(f"bandwidth {bandwidth:.4g} Hz is not above the {BAND_HZ:.4g} Hz band")
    bands = []
    for multiple in range(1, math.floor((bandwidth + BAND_HZ) / CLOCK_HZ) + 1):
        low, high = multiple * CLOCK_HZ - BAND_HZ, min(multiple * CLOCK_HZ + BAND_HZ, bandwidth)
        if low < high:
            bands.append((low, high))
    return bands


def inband_noise(frequency, density, bandwidth=CHANNEL_BANDWIDTH_HZ):
    """(direct, folded) noise power in the band: from the channel's lower cutoff to the band edge,
    and every image of the clock up to the bandwidth."""
    direct = band_power(frequency, density, CHANNEL_LOW_HZ, BAND_HZ)
    folded = sum(band_power(frequency, density, low, high) for low, high in images(bandwidth))
    return direct, folded


def worst_noise(spectra, bandwidth=CHANNEL_BANDWIDTH_HZ):
    """(label, direct, folded) of the spectrum with the most in-band power."""
    if not spectra:
        raise BudgetError("no noise spectra")
    parts = [(label, *inband_noise(frequency, density, bandwidth)) for label, frequency, density in spectra]
    return max(parts, key=lambda part: part[1] + part[2])


# MODULATOR
def ntf_gain(x):
    """|1 - z^-1|^4 at frequency x, a fraction of the clock."""
    return (2 * math.sin(math.pi * x)) ** 4


def quantisation_power(step, osr):
    """In-band quantisation noise of an ideal (1 - z^-1)^2 modulator with quantiser step.

    The step's white noise, step^2 / 12 over half the clock, is shaped by the NTF and integrated
    over the band. The usual pi^4 / (5 osr^5) takes sin(x) as x and reads 0.05% high at 50."""
    shaped, _ = integrate.quad(ntf_gain, 0, 1 / (2 * osr), epsabs=0, epsrel=1e-10)
    return step ** 2 / 12 * 2 * shaped


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def budget(full_scale_peak, direct, folded, range_loss):
    """Figures of the budget at the channel's input, currents in A and powers in A^2.

    full_scale_peak is the sine peak at the modulator's largest stable input. The 1-bit quantiser's
    levels sit at the reference, full_scale_peak / STABLE_FRACTION, so its step is twice that."""
    signal = full_scale_peak ** 2 / 2
    quantisation = quantisation_power(2 * full_scale_peak / STABLE_FRACTION, OSR)
    bias = direct + folded
    total = quantisation + bias
    snr_db = 10 * math.log10(signal / total)
    net_enob = enob(snr_db) - range_loss

    # modulator held at the target, bias noise and range loss added
    target_sndr_db = 6.02 * TARGET_ENOB + 1.76
    modulator = signal / 10 ** (target_sndr_db / 10)
    with_bias_db = 10 * math.log10(signal / (modulator + bias))
    noise_cost = TARGET_ENOB - enob(with_bias_db)

    return {
        "signal": math.sqrt(signal),
        "quantisation": math.sqrt(quantisation),
        "direct": math.sqrt(direct),
        "folded": math.sqrt(folded),
        "bias": math.sqrt(bias),
        "total": math.sqrt(total),
        "snr_db": snr_db,
        "enob": enob(snr_db),
        "range_loss": range_loss,
        "net_enob": net_enob,
        "margin": net_enob - TARGET_ENOB,
        "modulator": math.sqrt(modulator),
        "noise_cost": noise_cost,
        "bias_cost": noise_cost + range_loss,
    }


# REPORT
def row(term, value, unit="", where=""):
    return f"{term:<44} {value:>12} {unit:<8} {where}".rstrip()


def report(run, full_scale_peak, bandwidth):
    values = read_values(run)
    csv_path = run / "spec" / "values.csv"

    # transimpedance in ohms, carried with RS
    typical_where = row_values(values, TYPICAL_ROW, csv_path)[0][0]
    corners = read_corner_transimpedance(run, values)
    typical = float(np.mean([ohms for where, ohms in corners if where == typical_where]))
    samples = read_sample_transimpedance(run)
    z_low, z_high = mismatch_spread(100 * (samples / typical - 1))
    lowest, highest = die_transimpedance(corners, samples, typical)
    corner_lowest, corner_highest = extremes(corners)
    loss = ohm_range_loss_bits(lowest, highest)

    # gm R alone, for a full scale that follows res_high_po
    corner_low, corner_high = extremes(row_values(values, SPREAD_ROW, csv_path))
    deviations = read_samples(run)
    mismatch_low, mismatch_high = mismatch_spread(deviations)
    die_low = (corner_low[1] + mismatch_low) / 100
    die_high = (corner_high[1] + mismatch_high) / 100
    gmr_loss = range_loss_bits(die_low, die_high)

    spectra = read_spectra(run, values, bandwidth)
    worst, direct, folded = worst_noise(spectra, bandwidth)
    figures = budget(full_scale_peak, direct, folded, loss)
    sources = netlist_sources(run)
    mismatch = f"tt, {len(deviations)} samples"

    lines = [
        "INPUTS",
        f"run folder  {run}, run of {run_date(run)}",
        "netlists    " + ", ".join(f"{cell} {source}" for cell, source in sources.items()),
        f"main        {len(corners) // OUTPUTS} points, {len(samples) // OUTPUTS} mismatch samples",
        f"noise       {len(spectra) // OUTPUTS} corners and temperatures, {OUTPUTS} outputs each, "
        f"{CHANNEL_LOW_HZ:g} Hz to {bandwidth / 1e6:g} MHz",
        f"mismatch    {len(deviations)} samples of {MISMATCH_FIGURE}",
        "",
        f"AT {TARGET_ENOB} ENOB, {BAND_HZ / 1e3:g} kHz BAND, CHANNEL BANDWIDTH {bandwidth / 1e6:g} MHz",
        row("modulator noise at the input", f"{1e9 * figures['modulator']:.1f}", "nA rms"),
        row("ENOB lost to bias noise", f"{figures['noise_cost']:.2e}", "bits"),
        row("ENOB lost to transimpedance range", f"{loss:.4f}", "bits"),
        row("ENOB lost to the bias", f"{figures['bias_cost']:.4f}", "bits"),
        "",
        "TRANSIMPEDANCE 1/(gm_n + gm_p)",
        row("typical", f"{typical:.2f}", "ohm", typical_where),
        row("worst corner, high", f"{corner_highest[1]:.2f}", "ohm", corner_highest[0]),
        row("worst corner, low", f"{corner_lowest[1]:.2f}", "ohm", corner_lowest[0]),
        row("mismatch, mean plus 3 sigma", f"{z_high:+.3f}", "%", f"tt, {len(samples) // OUTPUTS} samples"),
        row("mismatch, mean less 3 sigma", f"{z_low:+.3f}", "%", f"tt, {len(samples) // OUTPUTS} samples"),
        row("die, high", f"{highest:.2f}", "ohm", f"{100 * (highest / typical - 1):+.3f}%"),
        row("die, low", f"{lowest:.2f}", "ohm", f"{100 * (lowest / typical - 1):+.3f}%"),
        row("range loss, log2(Zmax/Zmin)", f"{loss:.4f}", "bits"),
        "",
        "GM R ALONE (FULL SCALE FOLLOWING RES_HIGH_PO)",
        row("worst corner, high", f"{corner_high[1]:+.3f}", "%", corner_high[0]),
        row("worst corner, low", f"{corner_low[1]:+.3f}", "%", corner_low[0]),
        row("mismatch, mean plus 3 sigma", f"{mismatch_high:+.3f}", "%", mismatch),
        row("mismatch, mean less 3 sigma", f"{mismatch_low:+.3f}", "%", mismatch),
        row("die, high", f"{100 * die_high:+.3f}", "%"),
        row("die, low", f"{100 * die_low:+.3f}", "%"),
        row("transimpedance error at die high", f"{100 * transimpedance_error(die_high):+.3f}", "%"),
        row("transimpedance error at die low", f"{100 * transimpedance_error(die_low):+.3f}", "%"),
        row("range loss", f"{gmr_loss:.4f}", "bits"),
        "",
        "BIAS NOISE AT THE INPUT",
        row(f"{CHANNEL_LOW_HZ:g} Hz to {BAND_HZ / 1e3:g} kHz", f"{1e9 * figures['direct']:.3f}", "nA rms", worst),
        row(f"{len(images(bandwidth))} images of the clock folded", f"{1e9 * figures['folded']:.3f}", "nA rms", worst),
        row("in band", f"{1e9 * figures['bias']:.3f}", "nA rms", worst),
    ]
    for shown in SHOWN_BANDWIDTHS_HZ:
        if shown <= bandwidth:
            label, shown_direct, shown_folded = worst_noise(spectra, shown)
            lines.append(row(f"in band, folded up to {shown / 1e6:g} MHz",
                             f"{1e9 * math.sqrt(shown_direct + shown_folded):.3f}", "nA rms", label))
    lines += [
        "",
        "IDEAL MODULATOR, FOR CONTEXT",
        row("signal, sine at the largest stable input", f"{1e6 * figures['signal']:.3f}", "uA rms",
            f"peak {1e6 * full_scale_peak:.3f} uA"),
        row("quantisation noise", f"{1e9 * figures['quantisation']:.3f}", "nA rms"),
        row("total noise", f"{1e9 * figures['total']:.3f}", "nA rms"),
        row("SNR", f"{figures['snr_db']:.2f}", "dB"),
        row("ENOB less range loss", f"{figures['net_enob']:.3f}", "bits"),
        "",
        f"bias_enob_cost_bits = {figures['bias_cost']:.5g}",
        f"noise_enob_cost_bits = {figures['noise_cost']:.5g}",
        f"range_loss_bits = {loss:.5g}",
        f"transimpedance_high_ohm = {highest:.6g}",
        f"transimpedance_low_ohm = {lowest:.6g}",
        f"range_loss_gmr_bits = {gmr_loss:.5g}",
        f"gmr_die_high_pct = {100 * die_high:.5g}",
        f"gmr_die_low_pct = {100 * die_low:.5g}",
        f"bias_noise_direct_na = {1e9 * figures['direct']:.5g}",
        f"bias_noise_folded_na = {1e9 * figures['folded']:.5g}",
        f"bias_noise_inband_na = {1e9 * figures['bias']:.5g}",
        f"quantisation_noise_na = {1e9 * figures['quantisation']:.5g}",
        f"snr_db = {figures['snr_db']:.5g}",
        f"enob_bits = {figures['net_enob']:.5g}",
        f"enob_margin_bits = {figures['margin']:.5g}",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="error budget of the channel from one signoff sim run folder")
    parser.add_argument("run", type=Path, help="--out folder of signoff sim signoff/bias.toml main noise mismatch")
    parser.add_argument(
        "--full-scale-ua",
        type=float,
        default=1e6 * STABLE_FRACTION * REFERENCE_V / HIGH_GAIN_OHM,
        help="input sine peak at the modulator's largest stable input (default: high-gain path)",
    )
    parser.add_argument(
        "--bandwidth-mhz",
        type=float,
        default=CHANNEL_BANDWIDTH_HZ / 1e6,
        help="channel bandwidth up to which the clock's images fold (default: high-gain path)",
    )
    args = parser.parse_args(argv)
    try:
        if not args.full_scale_ua > 0:
            raise BudgetError(f"full scale {args.full_scale_ua} uA")
        if not math.isfinite(args.bandwidth_mhz):
            raise BudgetError(f"bandwidth {args.bandwidth_mhz} MHz")
        print(report(args.run, 1e-6 * args.full_scale_ua, 1e6 * args.bandwidth_mhz))
    except (BudgetError, OSError) as err:
        print(f"error_budget.py: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
