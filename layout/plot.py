# Picture of the drawn core for the documents; run with klayout -zz -r layout/plot.py

import pya

GDS = "build/gds/lna_core.gds"
PNG = "doc/lna_core.png"

# layer, datatype, colour; drawn in this order, so the plates go last and the lower
# layers show between them
STYLE = [
    (31, 0, 0xd8e8d0),   # NWell
    (1, 0, 0x3c9c3c),    # Activ
    (5, 0, 0xc83c3c),    # GatPoly
    (8, 0, 0x3c64c8),    # Metal1
    (10, 0, 0x8c5ac8),   # Metal2
    (30, 0, 0xc88c28),   # Metal3
    (50, 0, 0x28a0a0),   # Metal4
    (36, 0, 0x9aa0b4),   # MIM
    (126, 0, 0x5a5f73),  # TopMetal1
    (134, 0, 0xd2a03c),  # TopMetal2
]

view = pya.LayoutView()
view.load_layout(GDS, True)
view.clear_layers()
for layer, datatype, colour in STYLE:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 0
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, 840, 600, 0, 0, 0, pya.DBox(), False)
