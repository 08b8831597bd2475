#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALE = 0.005       # um per Magic internal unit in the kit's technology, as its LEF writer reports
START = "Running antenna checks."
DONE = "antennacheck finished."
FEEDBACK = re.compile(r"^antenna feedback (\d+)$")
FINISH = "antenna check finished"
TIMEOUT = 3600      # s; the whole macro takes about eight minutes
PATTERNS = [
    ("cell", re.compile(r"^Cell: (\S+)$")),
    ("plane", re.compile(r"^Antenna violation detected at plane (\S+)$")),
    ("ratio", re.compile(r"^Effective antenna ratio ([-+0-9.eE]+) > limit ([-+0-9.eE]+)$")),
    ("gate", re.compile(r"^Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$")),
    ("antenna", re.compile(r"^Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$")),
]


class AntennaError(Exception):
    pass


def violations(log):
    """Violations from a Magic log with its standard error appended, which must show the check
    starting and finishing and the count of feedback that it left."""
    lines = [line.strip() for line in log.splitlines()]
    marks = [START, DONE, FINISH]
    if START not in lines:
        raise AntennaError("the log never reached antennacheck")
    if any(mark not in lines for mark in marks) or sorted(marks, key=lines.index) != marks:
        raise AntennaError("antennacheck did not finish")

    # Magic writes the violations on standard error, so they may stand anywhere in the log
    found, cell = [], None
    for line in lines:
        for kind, pattern in PATTERNS:
            match = pattern.match(line)
            if match:
                break
        else:
            if line.startswith(("Cell:", "Antenna", "Effective antenna", "Gate rect")):
                raise AntennaError(f"unread line: {line}")
            continue
        if kind == "cell":
            cell = match.group(1)
        elif kind == "plane":
            found.append({"cell": cell, "plane": match.group(1)})
        elif not found or kind in found[-1]:
            raise AntennaError(f"{kind} line out of order: {line}")
        elif kind == "ratio":
            found[-1]["ratio"], found[-1]["limit"] = float(match.group(1)), float(match.group(2))
        else:
            found[-1][kind] = tuple(int(value) * SCALE for value in match.groups())
    for violation in found:
        missing = {"ratio", "gate"} - set(violation)
        if missing:
            raise AntennaError(f"violation on {violation['plane']} in {violation['cell']} lacks {', '.join(sorted(missing))}")

    # each violation leaves one or more feedback areas, so the count only has to agree on none
    counts = [int(match.group(1)) for match in map(FEEDBACK.match, lines) if match]
    if len(counts) != 1:
        raise AntennaError("no count of Magic's feedback after the check")
    if (counts[0] == 0) != (len(found) == 0):
        raise AntennaError(f"the log shows {len(found)} violations where Magic left {counts[0]} feedback areas")
    return found


def describe(violation):
    x0, y0, x1, y1 = violation["gate"]
    return (f"{violation['cell']}: {violation['plane']} ratio {violation['ratio']:.1f} > {violation['limit']:.0f}, "
            f"gate from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um")


def run(gds, cell, folder):
    folder.mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    environment = dict(os.environ, ANTENNA_GDS=str(gds.resolve()), ANTENNA_CELL=cell)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "layout/antenna.tcl")]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise AntennaError(f"magic ran for more than {TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / "magic.log").write_text(log)
    if result.returncode != 0:
        raise AntennaError(f"magic exited with {result.returncode}")
    return log


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: tools/antenna.py CELL.gds FOLDER")
    gds, folder = Path(arguments[0]), Path(arguments[1])
    cell = gds.stem
    try:
        if not gds.exists():
            raise AntennaError(f"{gds} is missing")
        found = violations(run(gds, cell, folder))
    except AntennaError as error:
        print(f"{cell}: antenna check failed: {error} (log in {folder / 'magic.log'})")
        return 1
    for violation in found:
        print(describe(violation))
    print(f"{cell}: {len(found)} antenna violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
