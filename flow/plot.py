"""Picture of the routed controller for the datasheet.

Usage: $PYTHON_EXE flow/plot.py [GDS] [PNG]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = "build/flow/results/sky130hd/llano_ctrl/base/6_final.gds"
PNG = "doc/llano_ctrl_layout.png"
PIXELS = 600


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else GDS)
    png = Path(sys.argv[2] if len(sys.argv) > 2 else PNG)
    if not gds.is_file():
        raise SystemExit(f"missing {gds}: run make flow first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$FLOW_HOME/platforms/sky130hd/sky130hd.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), PIXELS, PIXELS)
    print(f"{png}: {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
