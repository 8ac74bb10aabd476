#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_layout.py
# Writes the routed logic's layout plot from its final GDS
# ------------------------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout/asap7.lyp"
SIZE   = 500
SHOWN  = {19: "#a0a0a0", 20: "#3060c0", 30: "#c03030", 40: "#30a040", 50: "#c08020", 60: "#8040c0",
          70: "#20a0a0"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot a final GDS as a PNG")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args(argv)

    for path in (arguments.gds, LAYERS):
        if not path.is_file():
            print(f"plot_layout: missing {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # Metal only and solid, to show the routing through the stipple of the kit's layer file
    for layer in view.each_layer():
        layer.visible = layer.source_layer in SHOWN
        if layer.visible:
            colour = int(SHOWN[layer.source_layer][1:], 16)
            layer.fill_color = colour
            layer.frame_color = colour
            layer.dither_pattern = 0
    view.zoom_fit()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), SIZE, SIZE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
