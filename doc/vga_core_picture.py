# Renders the drawn core from its GDS: python3 doc/vga_core_picture.py GDS PNG
import sys

import klayout.lay as lay

# wells, diffusion, poly, li and the four metals
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20),
         (68, 20), (69, 20), (70, 20), (71, 20)}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(png, 1000, 790)
