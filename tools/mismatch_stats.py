import math
import re
import sys
from pathlib import Path

FIGURES = ("delta_pct", "gmr_dev_pct")
VALUE = re.compile(r"^(\w+) = (\S+)$")


class RecordError(Exception):
    pass


def read_sample(path):
    """{figure: value} of one sample's ngspice log; every figure must be there exactly once."""
    found = {}
    for line in path.read_text().splitlines():
        match = VALUE.match(line.strip())
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in found:
            raise RecordError(f"{path}: {match[1]} printed twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise RecordError(f"{path}: bad value in {line!r}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RecordError(f"{path}: no {missing[0]}")
    return found


def statistics(values):
    """(count, mean, sigma, mean - 3 sigma, mean + 3 sigma), sigma over the population of samples."""
    if len(values) < 2:
        raise RecordError("fewer than two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))
    return len(values), mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def main(folder):
    logs = sorted(Path(folder).glob("tt_sample_*/run.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise RecordError(f"no sample logs under {folder}")
    samples = [read_sample(path) for path in logs]
    print("figure         samples   mean %  sigma %  mean-3s %  mean+3s %")
    for name in FIGURES:
        count, mean, sigma, low, high = statistics([sample[name] for sample in samples])
        print(f"{name:<14} {count:7d} {mean:8.3f} {sigma:8.3f} {low:10.3f} {high:10.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (OSError, IndexError, RecordError) as err:
        print(f"mismatch_stats.py: {err}", file=sys.stderr)
        sys.exit(1)
