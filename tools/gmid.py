#!/usr/bin/env python3
import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# SWEEP PLAN
DEVICES = {
    "sky130_fd_pr__nfet_01v8_lvt": (0.5, 1, 2, 4, 8, 16),
    "sky130_fd_pr__pfet_01v8_lvt": (0.35, 0.5, 1, 2, 4, 8, 16),
    "sky130_fd_pr__pfet_01v8": (0.15, 0.5, 1, 2, 4, 6, 10),
    "sky130_fd_pr__nfet_01v8": (0.15, 0.5, 1, 2, 4, 16),
}
CORNERS = {"tt": 27.0, "ss": -20.0, "ff": 85.0}

WIDTH_UM = 10.0
DIFFUSION_UM = 0.29  # source/drain extent used for ad, as, pd, ps
VGS_STOP = 1.8
VGS_STEP = 0.005
FIT_START = -0.5
PLATEAU_FLATNESS = 0.97  # first decade of the sweep against the gm/ID peak
VDS = 0.9
MAX_JOBS = 3
RUN_TIMEOUT_S = 900

COLUMNS = (
    "vgs_v",
    "id_a",
    "id_per_w_a_per_um",
    "gm_id_per_v",
    "vdsat_v",
    "vth_v",
    "ic",
    "gm_a_per_v",
    "gds_a_per_v",
    "cgg_f",
)
PROBES = ("id", "gm", "vdsat", "vth", "gds", "cgg")
LOG_COLUMNS = {"id_a", "id_per_w_a_per_um", "ic", "gm_a_per_v", "gds_a_per_v"}

ROOT = Path(__file__).resolve().parent.parent
TABLE_DIR = ROOT / "build" / "gmid"
LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")

# The combined library is written for the HSPICE-compatible parser, and ngspice
# takes that mode only from a .spiceinit in the working directory.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class GmidError(Exception):
    pass


# NAMES AND PATHS
def full_name(device):
    name = device if device.startswith("sky130_fd_pr__") else "sky130_fd_pr__" + device
    if name not in DEVICES:
        raise GmidError(f"unknown device {device}; known: {', '.join(DEVICES)}")
    return name


def length_tag(length_um):
    return f"L{float(length_um):g}"


def table_path(directory, device, corner, length_um):
    return Path(directory) / f"{device}_{corner}_{length_tag(length_um)}.csv"


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def is_pmos(device):
    return "__pfet" in device


def model_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GmidError("PDK_ROOT is not set")
    path = Path(pdk_root) / LIBRARY
    if not path.is_file():
        raise GmidError(f"model library not found: {path}")
    return path


def probe(index, device, quantity):
    return f"@m.xm{index}.m{device}[{quantity}]"


def instance(index, device, width_um, length_um, drain, gate, source, body):
    area = width_um * DIFFUSION_UM
    perimeter = 2 * (width_um + DIFFUSION_UM)
    return (
        f"XM{index} {drain} {gate} {source} {body} {device} w={width_um:g} l={length_um:g} nf=1 "
        f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
    )


# NGSPICE
def run_ngspice(deck, outputs, label):
    """Run one batch deck in a scratch directory and return the named output files."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise GmidError("ngspice not found on PATH")

    with tempfile.TemporaryDirectory(prefix="gmid_") as scratch:
        scratch = Path(scratch)
        (scratch / ".spiceinit").write_text(SPICEINIT)
        (scratch / "deck.sp").write_text(deck)
        try:
            result = subprocess.run(
                [executable, "-b", "deck.sp"],
                cwd=scratch,
                capture_output=True,
                text=True,
                timeout=RUN_TIMEOUT_S,
            )
        except subprocess.TimeoutExpired:
            raise GmidError(f"{label}: ngspice did not finish in {RUN_TIMEOUT_S} s") from None

        log = result.stdout + result.stderr
        if result.returncode != 0:
            raise GmidError(f"{label}: ngspice exited with {result.returncode}\n{tail(log)}")

        texts = {}
        for name in outputs:
            path = scratch / name
            if not path.is_file():
                raise GmidError(f"{label}: ngspice wrote no {name}\n{tail(log)}")
            texts[name] = path.read_text()
        return texts


def tail(text, lines=15):
    return "\n".join(text.strip().splitlines()[-lines:])


def parse_wrdata(text, names, rows, label):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, scale first."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise GmidError(f"{label}: empty simulator output")

    header = lines[0].split()
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise GmidError(f"{label}: simulator output lacks {', '.join(missing)}")

    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise GmidError(f"{label}: unparsable simulator output ({error})") from None
    if data.ndim != 2 or data.shape != (rows, len(header)):
        raise GmidError(f"{label}: expected {rows} rows of {len(header)} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{label}: simulator output holds non-finite values")

    columns = {"scale": data[:, 0]}
    for name in wanted:
        columns[name] = data[:, header.index(name)]
    return columns


# SWEEP
def sweep_deck(device, corner, lengths, library):
    temp_c = CORNERS[corner]
    sign = -1 if is_pmos(device) else 1
    lines = [
        f"* gm/ID sweep of {device} at {corner}, {temp_c:g} C",
        f".lib {library} {corner}",
        f".temp {temp_c:g}",
    ]
    for index, length in enumerate(lengths, start=1):
        lines.append(instance(index, device, WIDTH_UM, length, "d", "g", "0", "0"))
    lines += [
        f"VD d 0 {sign * VDS:g}",
        "VG g 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    vectors = [probe(i, device, q) for i in range(1, len(lengths) + 1) for q in PROBES]
    lines.append("save " + " ".join(vectors))
    lines.append(f"dc VG {sign * FIT_START:g} {sign * VGS_STOP:g} {sign * VGS_STEP:g}")
    lines.append("wrdata sweep.txt " + " ".join(vectors))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vectors


def sweep_points():
    count = int(round((VGS_STOP - FIT_START) / VGS_STEP)) + 1
    return FIT_START + np.arange(count) * VGS_STEP


def sweep_device(device, corner, library):
    lengths = DEVICES[device]
    label = f"{device} {corner}"
    deck, vectors = sweep_deck(device, corner, lengths, library)
    texts = run_ngspice(deck, ["sweep.txt"], label)
    expected = sweep_points()
    columns = parse_wrdata(texts["sweep.txt"], vectors, len(expected), label)

    vgs = columns["scale"] * (-1 if is_pmos(device) else 1)
    if np.max(np.abs(vgs - expected)) > VGS_STEP / 100:
        raise GmidError(f"{label}: sweep points do not match the {VGS_STEP * 1e3:g} mV grid")

    tables = {}
    for index, length in enumerate(lengths, start=1):
        raw = {q: columns[probe(index, device, q).lower()] for q in PROBES}
        tables[length] = build_table(expected, raw, WIDTH_UM, CORNERS[corner], f"{label} L={length:g}")
    return tables


def build_table(vgs, raw, width_um, temp_c, label):
    """Table columns from raw probes; currents and voltages are kept as magnitudes."""
    drain_current = np.abs(raw["id"])
    gm = np.abs(raw["gm"])
    if np.any(drain_current <= 0):
        raise GmidError(f"{label}: zero drain current in the sweep")
    gm_id = gm / drain_current

    # The sweep starts below zero only so that the fit sees the weak-inversion
    # plateau of the leaky lvt devices at ff. The table itself starts at 0 V.
    slope, ispec = ekv_fit(drain_current, gm_id, temp_c, label)
    kept = vgs > -VGS_STEP / 2

    table = {
        "vgs_v": np.round(vgs, 9),
        "id_a": drain_current,
        "id_per_w_a_per_um": drain_current / width_um,
        "gm_id_per_v": gm_id,
        "vdsat_v": np.abs(raw["vdsat"]),
        "vth_v": np.abs(raw["vth"]),
        "ic": drain_current / ispec,
        "gm_a_per_v": gm,
        "gds_a_per_v": np.abs(raw["gds"]),
        "cgg_f": raw["cgg"],
    }
    return {name: column[kept] for name, column in table.items()}, slope, ispec


# EKV FIT
def ekv_fit(drain_current, gm_id, temp_c, label="curve"):
    """Slope factor n and specific current I_spec of one gm/ID curve."""
    # Charge-based EKV: gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)), with n from the
    # weak-inversion plateau. The ratio is exactly one half at IC = 2, so I_spec is
    # half the current at which gm/ID has fallen to half its plateau.
    peak = float(np.max(gm_id))
    decade = int(np.argmax(drain_current >= 10 * drain_current[0]))
    if min(gm_id[0], gm_id[decade]) < PLATEAU_FLATNESS * peak:
        raise GmidError(f"{label}: the sweep does not reach the weak-inversion plateau")
    slope = 1.0 / (peak * thermal_voltage(temp_c))
    half = 0.5 * peak

    # Take the crossing nearest strong inversion, because some models show a
    # subthreshold hump that crosses the same level more than once.
    segment = last_crossing(gm_id, half)
    if segment is None:
        raise GmidError(f"{label}: gm/ID never falls to half its plateau")
    index, fraction = segment
    log_current = math.log(drain_current[index]) + fraction * (
        math.log(drain_current[index + 1]) - math.log(drain_current[index])
    )
    return slope, math.exp(log_current) / 2.0


# TABLE FILES
def write_table(path, table):
    data = np.column_stack([table[name] for name in COLUMNS])
    scratch = path.with_suffix(".tmp")
    with open(scratch, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in data:
            handle.write(",".join(f"{value:.7g}" for value in row) + "\n")
    os.replace(scratch, path)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"table not found: {path} (run: python3 tools/gmid.py sweep)")

    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise GmidError(f"{path}: header is not {','.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise GmidError(f"{path}:{number}: expected {len(COLUMNS)} fields, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise GmidError(f"{path}:{number}: non-numeric field") from None
    if len(rows) < 2:
        raise GmidError(f"{path}: fewer than two rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: non-finite values")
    table = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    if np.any(np.diff(table["vgs_v"]) <= 0):
        raise GmidError(f"{path}: vgs_v is not strictly increasing")
    if np.any(table["id_a"] <= 0) or np.any(table["id_per_w_a_per_um"] <= 0):
        raise GmidError(f"{path}: non-positive current")
    return table


# LOOKUP
def last_crossing(values, target):
    """Segment (index, fraction) of the last crossing of target, or None."""
    values = np.asarray(values, dtype=float)
    for index in range(len(values) - 2, -1, -1):
        low, high = values[index], values[index + 1]
        if min(low, high) <= target <= max(low, high):
            if high == low:
                return index, 0.0
            return index, (target - low) / (high - low)
    return None


def lookup(table, column, value):
    """Row of the table interpolated to column == value, on the strong-inversion side."""
    if column not in ("id_per_w_a_per_um", "gm_id_per_v"):
        raise GmidError(f"cannot look up by {column}")
    axis = table[column]
    if column in LOG_COLUMNS:
        if value <= 0:
            raise GmidError("current density must be positive")
        segment = last_crossing(np.log(axis), math.log(value))
    else:
        segment = last_crossing(axis, value)
    if segment is None:
        raise GmidError(
            f"{column} = {value:g} is outside the table ({np.min(axis):.4g} to {np.max(axis):.4g})"
        )

    index, fraction = segment
    row = {}
    for name in COLUMNS:
        low, high = table[name][index], table[name][index + 1]
        if name in LOG_COLUMNS:
            row[name] = math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))
        else:
            row[name] = low + fraction * (high - low)
    row[column] = value
    return row


def format_row(row, current=None):
    lines = [
        f"|VGS|    {row['vgs_v']:.4f} V",
        f"|VDSAT|  {row['vdsat_v']:.4f} V",
        f"|VTH|    {row['vth_v']:.4f} V",
        f"gm/ID    {row['gm_id_per_v']:.3f} 1/V",
        f"IC       {row['ic']:.4g}",
        f"ID/W     {row['id_per_w_a_per_um']:.4e} A/um",
    ]
    if current is not None:
        lines.append(f"W        {current / row['id_per_w_a_per_um']:.3f} um for ID = {current:.4g} A")
    return "\n".join(lines)


# REPLICA PAIR
def replica_deck(corner, pairs, current, pmos_length, nmos_length, library):
    temp_c = CORNERS[corner]
    lines = [
        f"* replica pair operating point at {corner}, {temp_c:g} C",
        f".lib {library} {corner}",
        f".temp {temp_c:g}",
    ]
    for number, (pmos_width, nmos_width) in enumerate(pairs, start=1):
        top, mid = f"top{number}", f"mid{number}"
        lines.append(
            instance(2 * number - 1, "sky130_fd_pr__pfet_01v8_lvt", pmos_width, pmos_length, mid, mid, top, top)
        )
        lines.append(instance(2 * number, "sky130_fd_pr__nfet_01v8_lvt", nmos_width, nmos_length, mid, mid, "0", "0"))
        lines.append(f"I{number} 0 {top} {current:g}")
    lines += [".control", "set num_threads=1", "op"]
    nodes = [f"v(top{n}) v(mid{n})" for n in range(1, len(pairs) + 1)]
    lines.append("print " + " ".join(nodes) + " > op.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def replica_corner(corner, pairs, current, pmos_length, nmos_length, library):
    label = f"replica {corner}"
    deck = replica_deck(corner, pairs, current, pmos_length, nmos_length, library)
    texts = run_ngspice(deck, ["op.txt"], label)

    voltages = {}
    for line in texts["op.txt"].splitlines():
        match = re.match(r"\s*(v\(\w+\))\s*=\s*(\S+)\s*$", line)
        if match:
            voltages[match.group(1)] = float(match.group(2))
    results = []
    for number, (pmos_width, nmos_width) in enumerate(pairs, start=1):
        try:
            top = voltages[f"v(top{number})"]
            mid = voltages[f"v(mid{number})"]
        except KeyError:
            raise GmidError(f"{label}: unparsable operating point output") from None
        if not (math.isfinite(top) and math.isfinite(mid)):
            raise GmidError(f"{label}: non-finite node voltage")
        results.append((corner, pmos_width, nmos_width, top, mid))
    return results


# COMMANDS
def command_sweep(args):
    library = model_library()
    if shutil.which("ngspice") is None:
        raise GmidError("ngspice not found on PATH")
    jobs = list(itertools.product(DEVICES, CORNERS))

    def run(job):
        device, corner = job
        try:
            return job, sweep_device(device, corner, library), None
        except GmidError as error:
            return job, None, error

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, MAX_JOBS))) as pool:
        outcomes = list(pool.map(run, jobs))

    # Write nothing unless every run succeeded, so a failed sweep never leaves a
    # mixture of new and stale tables behind.
    failures = [error for _, _, error in outcomes if error is not None]
    if failures:
        for error in failures:
            print(f"gmid: {error}", file=sys.stderr)
        raise GmidError(f"{len(failures)} of {len(jobs)} sweeps failed, no tables written")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    fits = ["device,corner,temp_c,l_um,w_um,n,ispec_a,ispec_square_a"]
    for (device, corner), tables, _ in outcomes:
        for length, (table, slope, ispec) in tables.items():
            write_table(table_path(out, device, corner, length), table)
            fits.append(
                f"{device},{corner},{CORNERS[corner]:g},{length:g},{WIDTH_UM:g},"
                f"{slope:.4f},{ispec:.5g},{ispec * length / WIDTH_UM:.5g}"
            )
    (out / "ekv_fit.csv").write_text("\n".join(fits) + "\n")
    print(f"gmid: {len(fits) - 1} tables written to {out}")


def command_lookup(args):
    device = full_name(args.device)
    if args.corner not in CORNERS:
        raise GmidError(f"unknown corner {args.corner}; known: {', '.join(CORNERS)}")
    table = read_table(table_path(args.dir, device, args.corner, args.length))
    if args.id_per_w is not None:
        row = lookup(table, "id_per_w_a_per_um", args.id_per_w)
    else:
        row = lookup(table, "gm_id_per_v", args.gm_id)
    print(f"{device} {args.corner} {CORNERS[args.corner]:g} C, L = {args.length:g} um, |VDS| = {VDS:g} V")
    print(format_row(row, args.current))


def command_replica(args):
    library = model_library()
    pairs = [(p, n) for p in args.pmos_w for n in args.nmos_w]
    corners = args.corners or list(CORNERS)
    for corner in corners:
        if corner not in CORNERS:
            raise GmidError(f"unknown corner {corner}; known: {', '.join(CORNERS)}")

    def run(corner):
        return replica_corner(corner, pairs, args.current, args.pmos_l, args.nmos_l, library)

    with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        results = list(pool.map(run, corners))

    print(f"{'corner':8}{'temp_C':>8}{'Wp_um':>8}{'Wn_um':>8}{'top_V':>9}{'mid_V':>9}{'VSG_p':>9}")
    for rows in results:
        for corner, pmos_width, nmos_width, top, mid in rows:
            print(
                f"{corner:8}{CORNERS[corner]:8g}{pmos_width:8g}{nmos_width:8g}"
                f"{top:9.4f}{mid:9.4f}{top - mid:9.4f}"
            )


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="gmid.py", description="gm/ID tables of sky130 devices")
    commands = parser.add_subparsers(dest="command")

    sweep = commands.add_parser("sweep", help="sweep every device and corner with ngspice")
    sweep.add_argument("--out", default=str(TABLE_DIR))
    sweep.add_argument("--jobs", type=int, default=MAX_JOBS)

    find = commands.add_parser("lookup", help="interpolate one table row")
    find.add_argument("device")
    find.add_argument("corner")
    find.add_argument("length", type=float, help="channel length in um")
    key = find.add_mutually_exclusive_group(required=True)
    key.add_argument("--id-per-w", type=float, help="current density in A/um")
    key.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    find.add_argument("--current", type=float, help="drain current in A, prints the width")
    find.add_argument("--dir", default=str(TABLE_DIR))

    replica = commands.add_parser("replica", help="operating point of the diode-connected replica pair")
    replica.add_argument("--pmos-w", type=float, nargs="+", default=[16.0])
    replica.add_argument("--nmos-w", type=float, nargs="+", default=[80.0])
    replica.add_argument("--pmos-l", type=float, default=0.35)
    replica.add_argument("--nmos-l", type=float, default=2.0)
    replica.add_argument("--current", type=float, default=20e-6)
    replica.add_argument("--corners", nargs="+")

    if not argv or argv[0] not in commands.choices and argv[0] not in ("-h", "--help"):
        argv = ["sweep", *argv]
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(sys.argv[1:] if argv is None else argv)
    handlers = {"sweep": command_sweep, "lookup": command_lookup, "replica": command_replica}
    try:
        handlers[args.command](args)
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
