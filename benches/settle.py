import os
import sys
from pathlib import Path

import numpy as np

WAVES = "startup.dat"
FINALS = "finals.txt"
BAND = 0.10
END_TOLERANCE = 0.01
LEAST_FINAL = 10e-6  # half of the 20 uA output


class BenchDataError(Exception):
    pass


# INPUT FILES
def read_finals(path):
    t0 = None
    finals = []
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise BenchDataError(f"cannot read {path}: {err}")
    for line in lines:
        if not line.strip():
            continue
        name, _, value = line.partition("=")
        try:
            number = float(value)
        except ValueError:
            raise BenchDataError(f"{path.name}: bad line {line!r}")
        if name.strip() == "t0_s":
            t0 = number
        elif name.strip() == "final_a":
            finals.append(number)
        else:
            raise BenchDataError(f"{path.name}: unknown name in {line!r}")
    if t0 is None or not finals:
        raise BenchDataError(f"{path.name}: needs t0_s and at least one final_a")
    return t0, np.array(finals)


def read_waves(path, outputs):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as err:
        raise BenchDataError(f"cannot read {path}: {err}")
    if data.shape[1] != outputs + 1 or len(data) < 2:
        raise BenchDataError(f"{path.name}: expected time and {outputs} currents in at least two rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchDataError(f"{path.name}: values not finite or time not increasing")
    return data[:, 0], data[:, 1:]


# FIGURES
def settle_time(time, current, final, t0):
    """Seconds from t0 until the current stays within the band around final."""
    outside = np.flatnonzero(np.abs(current - final) > BAND * final)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]

    # interpolate to the band edge between the last sample outside and the next
    edge = final + np.copysign(BAND * final, current[last] - final)
    fraction = (edge - current[last]) / (current[last + 1] - current[last])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, crossing - t0)


def overshoot_pct(time, current, final, t0):
    peak = current[time >= t0].max()
    return max(0.0, peak - final) / final * 100.0


def figures(time, waves, finals, t0):
    """Settling time in us and overshoot in %, or None and the reason there is none."""
    if time[-1] <= t0:
        raise BenchDataError(f"run ends at {time[-1]:g} s, before t0 = {t0:g} s")
    if finals.min() < LEAST_FINAL:
        return None, f"no settling time or overshoot: a final output of {finals.min() * 1e6:.3g} uA is under 10 uA"
    error = np.abs(waves[-1] / finals - 1.0)
    if error.max() > END_TOLERANCE:
        return None, f"no settling time or overshoot: the last sample is {error.max() * 100:.3g}% from the .op value"
    settle = max(settle_time(time, waves[:, k], finals[k], t0) for k in range(len(finals)))
    overshoot = max(overshoot_pct(time, waves[:, k], finals[k], t0) for k in range(len(finals)))
    return (settle * 1e6, overshoot), None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        t0, finals = read_finals(folder / FINALS)
        time, waves = read_waves(folder / WAVES, len(finals))
        result, reason = figures(time, waves, finals, t0)
    except BenchDataError as err:
        print(f"settle.py: {err}", file=sys.stderr)
        return 1

    print(f"t0_us = {t0 * 1e6:.6g}")
    if result is None:
        print(reason)
        return 0
    settle, overshoot = result
    print(f"settle_us = {settle:.6g}")
    print(f"overshoot_pct = {overshoot:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
