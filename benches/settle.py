import os
import sys
from pathlib import Path

import numpy as np

WAVES = "startup.dat"
FINALS = "finals.txt"
BAND = 0.10
END_TOLERANCE = 0.01
LEAST_FINAL = 10e-6  # half of the 20 uA output
ZERO_TOLERANCE = 1e-3  # V, first sample of every node in a start from zero
ZERO_NODES = ("v(vdd)", "v(vbp)")  # each start from zero must write these
PROBES = ("i(vr1)", "i(vr2)", "i(vr3)", "i(vr4)", "i(viref)")  # IOUT1 to IOUT4, then IREF
OUTPUTS = len(PROBES)


class BenchDataError(Exception):
    pass


# INPUT FILES
def read_named(path, names):
    """{name: value, None where absent} for the names given, and every final_a, from a settings file."""
    values = dict.fromkeys(names)
    finals = []
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise BenchDataError(f"cannot read {path}: {err}")
    for line in lines:
        if not line.strip():
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        try:
            number = float(value)
        except ValueError:
            raise BenchDataError(f"{path.name}: bad line {line!r}")
        if name == "final_a":
            finals.append(number)
        elif name in values:
            if values[name] is not None:
                raise BenchDataError(f"{path.name}: {name} given twice")
            values[name] = number
        else:
            raise BenchDataError(f"{path.name}: unknown name in {line!r}")
    return values, np.array(finals)


def check_count(path, finals):
    if len(finals) != OUTPUTS:
        raise BenchDataError(f"{path.name}: needs {OUTPUTS} final_a (IOUT1 to IOUT4 and IREF), has {len(finals)}")


def read_settings(path):
    """{t0_s, zero_start, check_s} (None where absent) and the final output currents."""
    values, finals = read_named(path, ("t0_s", "zero_start", "check_s"))
    if values["t0_s"] is None:
        raise BenchDataError(f"{path.name}: needs t0_s")
    check_count(path, finals)
    if values["check_s"] is not None and values["check_s"] <= 0:
        raise BenchDataError(f"{path.name}: check_s must be positive")
    return values, finals


def read_finals(path):
    values, finals = read_settings(path)
    return values["t0_s"], finals


def read_columns(path, outputs):
    """Time, the first outputs of PROBES (one column each) and {node: voltage} from a wrdata file with names."""
    if not 1 <= outputs <= OUTPUTS:
        raise BenchDataError(f"{outputs} outputs asked for, not 1 to {OUTPUTS}")
    try:
        with open(path) as file:
            names = file.readline().lower().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as err:
        raise BenchDataError(f"cannot read {path}: {err}")
    currents = list(PROBES[:outputs])
    if not names or names[0] != "time" or names[1:outputs + 1] != currents:
        raise BenchDataError(f"{path.name}: header must start with time and {' '.join(currents)}")
    if any(not name.startswith("v(") for name in names[outputs + 1:]):
        raise BenchDataError(f"{path.name}: only node voltages may follow the currents")
    if data.shape[1] != len(names) or len(data) < 2:
        raise BenchDataError(f"{path.name}: expected {len(names)} columns in at least two rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise BenchDataError(f"{path.name}: values not finite or time going back")

    # ngspice can write the last time point twice; the later sample is kept
    data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    nodes = {name: data[:, k] for k, name in enumerate(names) if k > outputs}
    return data[:, 0], data[:, 1:outputs + 1], nodes


def read_waves(path, outputs):
    time, waves, _ = read_columns(path, outputs)
    return time, waves


# FIGURES
def check_zero_start(nodes):
    """First sample of every node written, which must include the supply and VBP."""
    missing = [name for name in ZERO_NODES if name not in nodes]
    if missing:
        raise BenchDataError(f"a start from zero must write {', '.join(missing)}")
    for name, wave in nodes.items():
        if abs(wave[0]) > ZERO_TOLERANCE:
            raise BenchDataError(f"not a start from zero: {name} is {wave[0]:.4g} V at the first sample")


def settle_time(time, current, final, t0):
    """Seconds from t0 until the current stays within the band around final."""
    outside = np.flatnonzero(np.abs(current - final) > BAND * final)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(current) - 1:
        raise BenchDataError("an output is outside the band at the last sample")

    # interpolate to the band edge between the last sample outside and the next
    edge = final + np.copysign(BAND * final, current[last] - final)
    fraction = (edge - current[last]) / (current[last + 1] - current[last])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, crossing - t0)


def overshoot_pct(time, current, final, t0):
    peak = current[time >= t0].max()
    return max(0.0, peak - final) / final * 100.0


def within_pct(time, waves, finals, moment):
    """100 less the largest deviation of an output from its final value at one moment, in %."""
    if not time[0] <= moment <= time[-1]:
        raise BenchDataError(f"the check at {moment:g} s lies outside the run")
    values = np.array([np.interp(moment, time, waves[:, k]) for k in range(len(finals))])
    return 100.0 - 100.0 * np.max(np.abs(values / finals - 1.0))


def figures(time, waves, finals, t0, check_s=None):
    """{name: value} of the figures, and the reason for any left out."""
    if time[-1] <= t0:
        raise BenchDataError(f"run ends at {time[-1]:g} s, before t0 = {t0:g} s")
    if finals.min() < LEAST_FINAL:
        return {}, f"no figures: a final output of {finals.min() * 1e6:.3g} uA is under 10 uA"
    result = {}
    if check_s is not None:
        result["within_pct"] = within_pct(time, waves, finals, t0 + check_s)
    error = np.abs(waves[-1] / finals - 1.0)
    if error.max() > END_TOLERANCE:
        return result, f"no settling time or overshoot: the last sample is {error.max() * 100:.3g}% from the .op value"
    result["settle_us"] = 1e6 * max(settle_time(time, waves[:, k], finals[k], t0) for k in range(len(finals)))
    result["overshoot_pct"] = max(overshoot_pct(time, waves[:, k], finals[k], t0) for k in range(len(finals)))
    return result, None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, finals = read_settings(folder / FINALS)
        if values["zero_start"] is None:
            raise BenchDataError(f"{FINALS}: needs zero_start")
        t0 = values["t0_s"]
        time, waves, nodes = read_columns(folder / WAVES, len(finals))
        if values["zero_start"]:
            check_zero_start(nodes)
        result, reason = figures(time, waves, finals, t0, values["check_s"])
    except BenchDataError as err:
        print(f"settle.py: {err}", file=sys.stderr)
        return 1

    print(f"t0_us = {t0 * 1e6:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if reason:
        print(reason)
    return 0


if __name__ == "__main__":
    sys.exit(main())
