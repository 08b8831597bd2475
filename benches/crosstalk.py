import os
import sys
from pathlib import Path

import numpy as np

from settle import BenchDataError, read_columns

WAVES = "crosstalk.dat"
SCHEDULE = "pulses.txt"
CHANNELS = 4
LEAST_SWING = 10e-3  # V, least move of a pulsed input node, to show that the pulse arrived
BEFORE = 10e-9       # s, the baseline is the mean output over this time before the pulse


# INPUT FILES
def read_schedule(path):
    """(peak current, [(channel, sign, start)]) from the bench's pulse schedule."""
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise BenchDataError(f"cannot read {path}: {err}")
    peak, pulses = None, []
    for line in lines:
        if not line.strip():
            continue
        name, _, value = line.partition("=")
        name, fields = name.strip(), value.split()
        try:
            if name == "peak_a" and len(fields) == 1 and peak is None:
                peak = float(fields[0])
            elif name == "pulse" and len(fields) == 3:
                channel, sign, start = int(fields[0]), int(fields[1]), float(fields[2])
                if not 1 <= channel <= CHANNELS or sign not in (-1, 1) or start <= BEFORE:
                    raise ValueError
                pulses.append((channel, sign, start))
            else:
                raise ValueError
        except ValueError:
            raise BenchDataError(f"{path.name}: bad line {line!r}")
    if peak is None or peak <= 0 or not pulses:
        raise BenchDataError(f"{path.name}: needs a positive peak_a and at least one pulse")
    starts = [start for _, _, start in pulses]
    if starts != sorted(set(starts)):
        raise BenchDataError(f"{path.name}: pulses must start one after another")
    return peak, pulses


def current_columns(path):
    """How many output currents the file holds: the channels' four and any after them, such as
    IREF on the macro, which no pulse drives."""
    try:
        with open(path) as file:
            names = file.readline().lower().split()
    except OSError as err:
        raise BenchDataError(f"cannot read {path}: {err}")
    count = 0
    while count + 1 < len(names) and names[count + 1] == f"i(vr{count + 1})":
        count += 1
    return max(count, CHANNELS)


def read_waves(path):
    """Time, the output currents and the input node voltages, one column each."""
    time, currents, nodes = read_columns(path, current_columns(path))
    names = [f"v(t{k + 1})" for k in range(CHANNELS)]
    if list(nodes) != names:
        raise BenchDataError(f"{path.name}: the currents must be followed by {' '.join(names)}")
    return time, currents, np.column_stack([nodes[name] for name in names])


# FIGURES
def pulse_changes(time, currents, nodes, pulses):
    """For each pulse, the largest change of every other output from its value just before the
    pulse, until the next pulse or the end of the run, as [(channel, sign, amperes)]."""
    ends = [start for _, _, start in pulses[1:]] + [time[-1]]
    found = []
    for (channel, sign, start), end in zip(pulses, ends):
        if start - BEFORE < time[0] or end > time[-1] or end <= start:
            raise BenchDataError(f"the pulse at {start:g} s and its window lie outside the run")
        before = (time >= start - BEFORE) & (time <= start)
        window = (time > start) & (time < end)
        if before.sum() < 2 or window.sum() < 2:
            raise BenchDataError(f"too few samples round the pulse at {start:g} s")
        swing = np.abs(nodes[window, channel - 1] - nodes[before, channel - 1].mean()).max()
        if swing < LEAST_SWING:
            raise BenchDataError(f"channel {channel}'s input moved {swing * 1e3:.3g} mV at {start:g} s, so no pulse arrived")
        others = [k for k in range(currents.shape[1]) if k != channel - 1]
        base = currents[before][:, others].mean(axis=0)
        change = np.abs(currents[window][:, others] - base).max()
        found.append((channel, sign, change))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        peak, pulses = read_schedule(folder / SCHEDULE)
        time, currents, nodes = read_waves(folder / WAVES)
        changes = pulse_changes(time, currents, nodes, pulses)
    except BenchDataError as err:
        print(f"crosstalk.py: {err}", file=sys.stderr)
        return 1

    for channel, sign, change in changes:
        polarity = "in" if sign > 0 else "out"
        print(f"crosstalk_ch{channel}_{polarity}_na = {change * 1e9:.6g}")
    worst = max(change for _, _, change in changes)
    print(f"crosstalk_na = {worst * 1e9:.6g}")
    print(f"crosstalk_pct = {100 * worst / peak:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
