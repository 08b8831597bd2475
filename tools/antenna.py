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
FINISH = "antenna check finished"
TIMEOUT = 3600      # s; the whole macro takes about five minutes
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
    """Violations from a Magic log, which must hold the check's start and the script's finish."""
    lines = [line.strip() for line in log.splitlines()]
    if START not in lines:
        raise AntennaError("the log never reached antennacheck")
    if DONE not in lines or FINISH not in lines or not lines.index(START) < lines.index(DONE) < lines.index(FINISH):
        raise AntennaError("antennacheck did not finish")
    found, cell = [], None
    for line in lines[lines.index(START) + 1:lines.index(DONE)]:
        if not line:
            continue
        for kind, pattern in PATTERNS:
            match = pattern.match(line)
            if match:
                break
        else:
            raise AntennaError(f"unread line after the check started: {line}")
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
