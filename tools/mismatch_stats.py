import math
import sys
from pathlib import Path

from runlog import RunLogError as RecordError, read_once

FIGURES = ("delta_pct", "gmr_dev_pct")


def read_sample(path):
    """{figure: value} of one sample's ngspice log; every figure must be there exactly once."""
    return read_once(path, FIGURES)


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
