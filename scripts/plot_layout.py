#!/usr/bin/env python3
"""Layout plot from GDS"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
LONG_SIDE_PX = 1200

# Layers left out of the plot: implants, markers and the cap outline hide the wiring
HIDDEN = {(93, 44), (94, 20), (95, 20), (81, 4), (81, 2), (236, 0), (235, 4), (22, 20), (82, 44)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PLOT.png")
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"plot_layout: no layout at {gds}")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"plot_layout: no layer properties at {LAYER_PROPERTIES}")
    print(f"plot_layout: reading {gds}", file=sys.stderr)

    # Load the top cell with the kit's colours, every level of hierarchy shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Hide markers and implants
    layout = view.active_cellview().layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            node.visible = False
    view.zoom_fit()

    # Keep the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    if box.width() <= 0 or box.height() <= 0:
        sys.exit(f"plot_layout: {gds} has an empty top cell")
    scale = LONG_SIDE_PX / max(box.width(), box.height())
    width, height = max(200, int(scale * box.width())), max(200, int(scale * box.height()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"plot_layout: {box.width():.1f} x {box.height():.1f} um written to {png}", file=sys.stderr)


if __name__ == "__main__":
    main()
