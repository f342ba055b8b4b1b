# Renders the drawn dpa_core to a PNG with the kit's layer colours
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dpa_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                       "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()

# the device cells' marker, text and implant layers only clutter a picture this small
hidden = {(14, 0), (26, 0), (63, 0), (111, 0), (52, 0), (51, 0), (28, 0), (40, 0), (1, 20),
          (7, 21)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layers.next()

view.zoom_fit()
view.save_image(png, 1400, 600)
