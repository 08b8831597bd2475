import os
import sys
from pathlib import Path

import numpy as np

from settle import (BAND, END_TOLERANCE, FINALS, LEAST_FINAL, WAVES, BenchDataError, check_count, read_columns,
                    read_named, settle_time)


# INPUT FILES
def read_edge_settings(path):
    """{t0_s, trip_s, falling} and the running output currents."""
    values, finals = read_named(path, ("t0_s", "trip_s", "falling"))
    missing = [name for name, value in values.items() if value is None]
    if missing:
        raise BenchDataError(f"{path.name}: needs {', '.join(missing)}")
    check_count(path, finals)
    if values["falling"] not in (0.0, 1.0):
        raise BenchDataError(f"{path.name}: falling must be 0 or 1")
    return values, finals


# FIGURES
def off_time(time, current, running, t0):
    """Seconds from t0 until the current stays below the band's share of its running value."""
    edge = BAND * running
    above = np.flatnonzero(current > edge)
    if len(above) == 0:
        return 0.0
    last = above[-1]
    if last == len(current) - 1:
        raise BenchDataError("an output is above 10% of its running value at the last sample")
    fraction = (edge - current[last]) / (current[last + 1] - current[last])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, crossing - t0)


def peak_pct(waves, finals):
    """Highest output over the whole run as a share of its running value, in %."""
    return 100.0 * np.max(waves / finals)


def edge_figures(time, waves, finals, t0, trip, falling):
    if not time[0] < t0 < time[-1]:
        raise BenchDataError(f"ENA crosses half the supply at {t0:g} s, outside the run")
    if finals.min() < LEAST_FINAL:
        raise BenchDataError(f"a running output of {finals.min() * 1e6:.3g} uA is under 10 uA")
    if not time[0] < trip < time[-1]:
        raise BenchDataError(f"the input stage trips at {trip:g} s, outside the run")
    if falling:
        measure = off_time
    else:
        error = np.abs(waves[-1] / finals - 1.0)
        if error.max() > END_TOLERANCE:
            raise BenchDataError(f"the last sample is {error.max() * 100:.3g}% from the .op value")
        measure = settle_time
    settle = max(measure(time, waves[:, k], finals[k], t0) for k in range(len(finals)))
    after_trip = max(measure(time, waves[:, k], finals[k], trip) for k in range(len(finals)))
    return {"settle_us": 1e6 * settle, "settle_trip_us": 1e6 * after_trip, "peak_pct": peak_pct(waves, finals),
            "trip_us": 1e6 * (trip - t0)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, finals = read_edge_settings(folder / FINALS)
        time, waves, _ = read_columns(folder / WAVES, len(finals))
        result = edge_figures(time, waves, finals, values["t0_s"], values["trip_s"], values["falling"] == 1.0)
    except BenchDataError as err:
        print(f"ena_edge.py: {err}", file=sys.stderr)
        return 1

    print(f"t0_us = {values['t0_s'] * 1e6:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
