#!/usr/bin/env python3
"""Picture of a drawn cell for the datasheet, with the kit's layer colours.

Usage: $PYTHON_EXE layout/plot.py build/layout/trip_core.gds doc/plots/trip_core_layout.png
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200


def layer_properties():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not path.is_file():
        raise SystemExit(f"no layer properties at {path}")
    return path


def plot(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()
    if len(top) != 1:
        raise SystemExit(f"{gds}: expected one top cell, found {len(top)}")
    box = top[0].dbbox()
    if box.empty():
        raise SystemExit(f"{gds}: the top cell is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = round(WIDTH * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    print(f"{png}: {box.width():.1f} by {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip())
    plot(Path(sys.argv[1]), Path(sys.argv[2]))
