#!/usr/bin/env python3
# =============================================================================
# layout_png.py   Datasheet picture of the sub-ring layout
# =============================================================================
"""Usage: $PYTHON_EXE tools/layout_png.py [GDS] [PNG]

Generates doc/img/subring_layout.png from build/layout/subring.gds (written
by layout/subring.tcl). Needs the klayout module, which $PYTHON_EXE has.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELL = "subring"
WIDTH = 1200
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png):
    if not gds.is_file():
        sys.exit(f"layout_png: no layout at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(CELL):
        sys.exit(f"layout_png: {gds} has no cell {CELL}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.cellview(index).set_cell_name(CELL)
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()

    box = layout.cell(CELL).dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    print(f"wrote {png} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/subring.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/img/subring_layout.png")
    render(gds, png)
