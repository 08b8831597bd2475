#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 800


def plot(name):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
    top = layout.cell(name)

    # A tall cell is turned on its side, so that the picture stays wide and short.
    if top.dbbox().height() > top.dbbox().width():
        top.flatten(True)
        top.transform(db.Trans(db.Trans.R90))
    view.show_layout(layout, True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    box = top.dbbox().enlarged(1.0, 1.0)
    height = round(WIDTH * box.height() / box.width())
    path = ROOT / "doc" / f"layout_{name}.png"
    view.save_image_with_options(str(path), WIDTH, height, 0, 0, 0, db.DBox(box), False)
    print(f"{path}: {WIDTH} x {height} px, {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: layout/plot.py CELL ...")
    for name in sys.argv[1:]:
        plot(name)
