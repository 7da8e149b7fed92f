"""Draws the PNG of build/gds/ldo_array.gds for doc/ (make layout-png), with the kit's layer colours."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/gds/ldo_array.gds")
PNG = Path(sys.argv[1] if len(sys.argv) > 1 else "doc/ldo_array.png")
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
view.zoom_fit()

PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(PNG), 900, 1000, 0, 0, 0, view.box(), False)
print(f"wrote {PNG}")
