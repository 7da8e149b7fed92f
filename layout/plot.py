"""Draws the PNG of a drawn block's GDS for doc/ (make layout-png), with the kit's layer colours.

    python3 layout/plot.py build/gds/ldo_array.gds doc/ldo_array.png
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot.py LAYOUT.gds OUTPUT.png")
GDS, PNG = Path(sys.argv[1]), Path(sys.argv[2])
if not GDS.is_file():
    sys.exit(f"plot.py: {GDS}: no such file")
STYLE = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
OUTLINED = {30, 50}  # Metal3 straps and Metal4 spines, drawn hollow so the devices show through
HIDDEN = {40, 51, 52, 63}  # device markers

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(GDS), True)
view.load_layer_props(str(STYLE))
for layer in view.each_layer():
    number = layer.source_layer
    if number in OUTLINED:
        layer.dither_pattern = 1
        layer.width = 2
    layer.visible = layer.visible and number not in HIDDEN
view.max_hier()
cell = view.active_cellview().cell.dbbox()
height = min(1000, max(400, round(900 * cell.height() / cell.width())))  # the array's plot stays 900 x 1000
view.resize(900, height)
view.zoom_fit()

PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(PNG), 900, height, 0, 0, 0, view.box(), False)
print(f"wrote {PNG}")
