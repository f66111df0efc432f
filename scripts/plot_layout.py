#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py : PNG of a drawn layout with the kit's colours
# ==============================================================================
"""python3 scripts/plot_layout.py GDS PNG [WIDTH_PX] [--window X0,Y0,X1,Y1]"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawn layers shown, bottom up; the rest are hidden
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


class PlotError(Exception):
    pass


def plot(gds, png, width=900, window=None):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PlotError(f"cannot read {gds}: {error}") from None
    if len(layout.top_cells()) != 1 or layout.top_cell().bbox().empty():
        raise PlotError(f"{gds} holds no single drawn top cell")
    top = layout.top_cell()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES), index, False)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    box = db.DBox(*window) if window else top.dbbox().enlarged(1, 1)
    view.zoom_box(box)
    height = max(200, int(width * box.height() / box.width()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    return png


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    window = None
    if "--window" in argv:
        at = argv.index("--window")
        window = [float(value) for value in argv[at + 1].split(",")]
        argv = argv[:at] + argv[at + 2:]
    width = int(argv[3]) if len(argv) > 3 else 900
    try:
        plot(Path(argv[1]), Path(argv[2]), width, window)
    except PlotError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
