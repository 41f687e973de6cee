import os
import sys

import pya

gds = os.environ.get("LNA_GDS", "build/layout/lna_core.gds")
image = os.environ.get("LNA_PNG", "doc/lna_core_layout.png")
width = int(os.environ.get("LNA_PNG_WIDTH", "1000"))

view = pya.LayoutView()
view.load_layout(gds, False)
technology = pya.Technology.technology_by_name("sg13g2")
view.load_layer_props(technology.eff_layer_properties_file())
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier_levels = 20

# ground plane and fill-like layers would hide the devices, so Metal5 is drawn as an outline
for layer in view.each_layer():
    if layer.source_layer == 67:
        layer.dither_pattern = 1
    if layer.source_datatype not in (0, 25) or layer.source_layer in (51, 52, 63, 111, 26, 128):
        layer.visible = False
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image_with_options(image, width, height, 0, 0, 0, pya.DBox(), True)
print(f"wrote {image}, {width} x {height}", file=sys.stderr)
