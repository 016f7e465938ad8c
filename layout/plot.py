import os

import pya

GDS = os.environ.get("CFIA_CORE_GDS", "build/layout/cfia_core.gds")
PNG = "doc/cfia_core.png"

# layer, colour, stipple (0 solid, 1 hollow)
STYLE = [
    ((31, 0), 0x9cc3e6, 1),
    ((1, 0), 0x33a02c, 0),
    ((5, 0), 0xe31a1c, 0),
    ((128, 0), 0xfb9a99, 0),
    ((8, 0), 0x1f78b4, 0),
    ((10, 0), 0xff7f00, 0),
    ((30, 0), 0x6a3d9a, 0),
    ((50, 0), 0xb15928, 0),
]

view = pya.LayoutView()
view.load_layout(GDS, False)
view.clear_layers()
for (number, datatype), colour, stipple in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = "%d/%d@1" % (number, datatype)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1200, 640)
