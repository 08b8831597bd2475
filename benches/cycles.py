import os
import sys
from pathlib import Path

import numpy as np

from settle import BenchDataError, check_count, read_columns, read_named, within_pct

WAVES = "startup.dat"
SETTINGS = "finals.txt"
ENABLE = "v(ena)"


# INPUT FILES
def read_settings(path):
    """(cycles, check_s, final output currents) from the bench's settings file."""
    values, finals = read_named(path, ("cycles", "check_s"))
    if None in values.values():
        raise BenchDataError(f"{path.name}: needs cycles and check_s")
    check_count(path, finals)
    if values["cycles"] < 1 or values["cycles"] != int(values["cycles"]):
        raise BenchDataError(f"{path.name}: cycles must be a whole number from 1")
    if values["check_s"] <= 0:
        raise BenchDataError(f"{path.name}: check_s must be positive")
    return int(values["cycles"]), values["check_s"], finals


# FIGURES
def rising_edges(time, enable):
    """Times where the enable crosses half its highest value going up, interpolated."""
    half = enable.max() / 2
    above = enable > half
    found = []
    for index in np.flatnonzero(~above[:-1] & above[1:]):
        fraction = (half - enable[index]) / (enable[index + 1] - enable[index])
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def cycle_figures(time, waves, finals, enable, cycles, check_s):
    """(lowest within_pct over the rises, its cycle from 1) with each output judged check_s after every rise."""
    if finals.min() <= 0:
        raise BenchDataError("a final output current is not positive")
    edges = rising_edges(time, enable)
    if len(edges) != cycles:
        raise BenchDataError(f"ENA rises {len(edges)} times, the bench asked for {cycles}")
    shares = [within_pct(time, waves, finals, edge + check_s) for edge in edges]
    worst = int(np.argmin(shares))
    return shares[worst], worst + 1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        cycles, check_s, finals = read_settings(folder / SETTINGS)
        time, waves, nodes = read_columns(folder / WAVES, len(finals))
        if ENABLE not in nodes:
            raise BenchDataError(f"{WAVES} has no {ENABLE}")
        share, cycle = cycle_figures(time, waves, finals, nodes[ENABLE], cycles, check_s)
    except BenchDataError as err:
        print(f"cycles.py: {err}", file=sys.stderr)
        return 1

    print(f"within_pct = {share:.6g}")
    print(f"worst_cycle = {cycle}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
