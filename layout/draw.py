#!/usr/bin/env python3
import importlib
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
OUTPUT = HERE.parent / "build" / "gds"


def draw(name):
    module = importlib.import_module(name)
    top = module.build()
    if top.name != name:
        raise SystemExit(f"layout/{name}.py built a cell named {top.name}")
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path = OUTPUT / f"{name}.gds"
    library.write_gds(path)
    low, high = top.bounding_box()
    print(f"{path}: {high[0] - low[0]:.2f} x {high[1] - low[1]:.2f} um")


def main(names):
    sys.path.insert(0, str(HERE))
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for name in names or sorted(path.stem for path in HERE.glob("bias_*.py")):
        draw(name)


if __name__ == "__main__":
    main(sys.argv[1:])
