#!/usr/bin/env python3
# ============================================================================
# plot.py  picture of the drawn driver core from its GDS
# ============================================================================
"""Renders build/layout/tx_drvcore.gds with the kit's layer colours.

Runs under the kit tools' Python, which has the klayout module:
    $PYTHON_EXE layout/plot.py [GDS] [PNG]
"""

import os
import sys
from pathlib import Path

from klayout import lay

ROOT = Path(__file__).resolve().parents[1]
WIDTH, HEIGHT = 1400, 900

# drawing layers only: wells, diffusion, poly, li and metals, MIM
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44)}


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/tx_drvcore.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/plots/drvcore_layout.png"
    if not gds.is_file():
        sys.exit(f"plot: no layout at {gds}; run make layout first")
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not colours.is_file():
        sys.exit(f"plot: the kit's layer colours are missing ({colours})")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"plot: wrote {png}")


if __name__ == "__main__":
    main()
