import os

import pya

gds = os.environ.get("LNA_GDS", "build/layout/lna_core.gds")
image = os.environ.get("LNA_PNG", "doc/lna_core_layout.png")
width = int(os.environ.get("LNA_PNG_WIDTH", "1000"))

# layer: colour, stipple (1 is hollow, so the ground plane on Metal5 leaves the cells below visible)
styles = {
    (1, 0): (0x2e9e3e, 5), (5, 0): (0xd02020, 5), (128, 0): (0xa05000, 2), (31, 0): (0x9090c0, 1),
    (8, 0): (0x2050d0, 9), (10, 0): (0xc040c0, 9), (30, 0): (0x20a0a0, 9), (50, 0): (0x808000, 9),
    (67, 0): (0x909090, 1), (126, 0): (0xe08000, 1), (134, 0): (0xff6000, 3),
}

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier_levels = 20
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.clear_layers()
for (number, datatype), (colour, stipple) in styles.items():
    layer = pya.LayerPropertiesNode()
    layer.source = f"{number}/{datatype}@1"
    layer.fill_color = layer.frame_color = 0xff000000 | colour
    layer.dither_pattern = stipple
    view.insert_layer(view.end_layers(), layer)

top = view.cellview(0).layout().top_cell()
extent = top.dbbox().enlarged(2.0)
height = int(width * extent.height() / extent.width())
view.save_image_with_options(image, width, height, 0, 0, 0, extent, False)
