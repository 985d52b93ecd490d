#!/usr/bin/env python3
# Drawn cell layout picture
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_GDS = ROOT / "build/layout/txpll_vco.gds"
DEFAULT_PLOT = ROOT / "doc/plots/ring_layout.png"
WIDTH_PX = 1800

# Layers shown, so the picture stays readable at this scale
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT_GDS
    plot = Path(sys.argv[2]) if len(sys.argv) > 2 else DEFAULT_PLOT
    if not gds.is_file():
        sys.exit("plot_layout: no layout at %s" % gds)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit("plot_layout: no layer properties at %s" % properties)

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # Size the picture to the cell's aspect
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH_PX * box.height() / box.width()))
    plot.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(plot), WIDTH_PX, height)
    print("plot_layout: wrote %s (%d x %d px, %.0f x %.0f um)"
          % (plot, WIDTH_PX, height, box.width(), box.height()), flush=True)


if __name__ == "__main__":
    main()
