import os

import pya

gds = os.environ.get("LNA_GDS", "build/layout/lna_core.gds")
image = os.environ.get("LNA_PNG", "doc/lna_core_layout.png")
width = int(os.environ.get("LNA_PNG_WIDTH", "900"))

# drawn layers only, with the ground plane as an outline so that the cells below stay visible
shown = {1, 5, 6, 8, 10, 30, 50, 67, 126, 134, 31, 128}
outlined = {67}

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier_levels = 20
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
for layer in view.each_layer():
    layer.visible = layer.source_layer in shown and layer.source_datatype == 0
    if layer.source_layer in outlined:
        layer.dither_pattern = 1
        layer.width = 1

top = view.cellview(0).layout().top_cell()
extent = top.dbbox().enlarged(2.0)
height = int(width * extent.height() / extent.width())
view.save_image_with_options(image, width, height, 0, 0, 0, extent, True)
