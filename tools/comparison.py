import sys
from pathlib import Path

import runlog
from runlog import read_run_point

BENCHES = ("main", "resistor_mirror")
CORNERS = ("tt", "ss", "ff", "fs")
SWEPT = ((-20.0, 1.62), (-20.0, 1.98), (85.0, 1.62), (85.0, 1.98))
TYPICAL = ("tt", 27.0, 1.8)
OUTPUTS = 4
TARGET_UA = 20.0

RecordError = runlog.RunLogError


def expected_points():
    points = {TYPICAL}
    points.update((corner, temp, vdd) for corner in CORNERS for temp, vdd in SWEPT)
    return points


def read_point(run_sp):
    """(corner, temp, vdd) from the first line that signoff writes into each deck."""
    corner, vdd, temp = read_run_point(run_sp)
    return corner, temp, vdd


def read_figures(run_log):
    """(worst gmr_dev_pct over the outputs, iout1_ua) from one ngspice log."""
    found = runlog.read_figures(run_log, ("gmr_dev_pct", "iout1_ua"))
    gmr, iout1 = found["gmr_dev_pct"], found["iout1_ua"]
    if len(gmr) != OUTPUTS:
        raise RecordError(f"{run_log}: {len(gmr)} gmr_dev_pct values, not {OUTPUTS}")
    if len(iout1) != 1:
        raise RecordError(f"{run_log}: {len(iout1)} iout1_ua values, not 1")
    return max(gmr, key=abs), iout1[0]


def collect(spec_dirs, expected=None):
    """{point: {bench: (gmr_dev_pct, iout1_ua)}} over the run folders of every spec folder."""
    runs = {}
    for spec in spec_dirs:
        for bench in BENCHES:
            folder = Path(spec) / bench
            if not folder.is_dir():
                raise RecordError(f"{spec}: no {bench} runs")
            for run in sorted(folder.iterdir()):
                point = read_point(run / "run.sp")
                if bench in runs.setdefault(point, {}):
                    raise RecordError(f"{run}: {bench} run twice at {point}")
                runs[point][bench] = read_figures(run / "run.log")
    for point, benches in runs.items():
        missing = [bench for bench in BENCHES if bench not in benches]
        if missing:
            raise RecordError(f"no {missing[0]} run at {point}")
    expected = expected_points() if expected is None else expected
    if set(runs) != expected:
        absent = sorted(expected - set(runs))
        extra = sorted(set(runs) - expected)
        raise RecordError(f"points missing {absent}, unexpected {extra}")
    return runs


def order(point):
    corner, temp, vdd = point
    return CORNERS.index(corner), temp, vdd


def worst(runs, bench, index, distance):
    """(value, point) furthest from the reference; the first in table order wins a tie."""
    best = None
    for point in sorted(runs, key=order):
        value = runs[point][bench][index]
        if best is None or distance(value) > distance(best[0]):
            best = (value, point)
    return best


def where(point):
    corner, temp, vdd = point
    return f"{corner}, {temp:g} C, {vdd:g} V"


def table(runs):
    columns = ("Corner", "Temp (C)", "VDD (V)", "Generator gm R (%)", "Mirror gm R (%)",
               "Generator I1 (uA)", "Mirror I1 (uA)")
    rows = []
    for point in sorted(runs, key=order):
        corner, temp, vdd = point
        main, mirror = runs[point]["main"], runs[point]["resistor_mirror"]
        rows.append((corner, f"{temp:g}", f"{vdd:g}", f"{main[0]:+.2f}", f"{mirror[0]:+.2f}",
                     f"{main[1]:.2f}", f"{mirror[1]:.2f}"))
    gm_worst = [worst(runs, bench, 0, abs) for bench in BENCHES]
    current_worst = [worst(runs, bench, 1, lambda value: abs(value - TARGET_UA)) for bench in BENCHES]
    rows.append(("Worst", "", "", f"{gm_worst[0][0]:+.2f}", f"{gm_worst[1][0]:+.2f}",
                 f"{current_worst[0][0]:.2f}", f"{current_worst[1][0]:.2f}"))
    widths = [max(len(text) for text in column) for column in zip(columns, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(columns, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    lines.append("")
    for name, bench, gm, current in zip(("generator", "mirror"), BENCHES, gm_worst, current_worst):
        lines.append(f"worst {name} gm R: {gm[0]:+.2f} % at {where(gm[1])}")
        lines.append(f"worst {name} I1: {current[0]:.2f} uA at {where(current[1])}")
    return "\n".join(lines)


def main(spec_dirs):
    if not spec_dirs:
        raise RecordError("no spec folders given")
    print(table(collect(spec_dirs)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, RecordError) as err:
        print(f"comparison.py: {err}", file=sys.stderr)
        sys.exit(1)
