# Draws doc/layout.png from the built GDS with the kit's layer colours.
# This file generated the picture; run it through `make layout-png`.
import sys

import klayout.db as db
import klayout.lay as lay

gds, layers, png = sys.argv[1], sys.argv[2], sys.argv[3]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()

# labels and text layers only clutter a picture of the whole core
for node in view.each_layer():
    if node.source_datatype in (2, 25):
        node.visible = False
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1200, 640)
