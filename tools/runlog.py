import math
import re

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(.*)$")
RUN_TITLE = re.compile(r"^\* run at ([\w.-]+), (\S+) V, (\S+) C")


class RunLogError(Exception):
    pass


def read_figures(path, names):
    """{name: [values in printed order]} of the 'name = number' lines of a log; every name at least once."""
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise RunLogError(f"cannot read {path}: {err}")
    found = {name: [] for name in names}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if not match or match[1] not in found:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise RunLogError(f"{path}: bad value in {line!r}")
        if not math.isfinite(value):
            raise RunLogError(f"{path}: value not finite in {line!r}")
        found[match[1]].append(value)
    missing = [name for name in names if not found[name]]
    if missing:
        raise RunLogError(f"{path}: no {missing[0]}")
    return found


def read_once(path, names):
    """{name: value} of figures that a log must print exactly once each."""
    found = read_figures(path, names)
    twice = [name for name in names if len(found[name]) > 1]
    if twice:
        raise RunLogError(f"{path}: {twice[0]} printed {len(found[twice[0]])} times")
    return {name: values[0] for name, values in found.items()}


def read_run_point(path):
    """(corner, vdd, temperature) from the title line of a run.sp that signoff sim wrote."""
    try:
        with path.open() as deck:
            title = deck.readline()
    except OSError as err:
        raise RunLogError(f"cannot read {path}: {err}")
    match = RUN_TITLE.match(title)
    if not match:
        raise RunLogError(f"{path}: no corner, supply and temperature in {title.strip()!r}")
    try:
        return match[1], round(float(match[2]), 3), round(float(match[3]), 2)
    except ValueError:
        raise RunLogError(f"{path}: bad supply or temperature in {title.strip()!r}")
