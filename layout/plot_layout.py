# ------------------------------------------------------------------------------
# plot_layout.py : generates doc/pi_array_layout.png from the array's GDS
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

gds, png = sys.argv[1:3]

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
view.max_hier()

# Labels and the implant and marker layers hide the devices at this scale
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0),
         (31, 0), (36, 0), (128, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

view.zoom_fit()
view.save_image(png, 700, 1300)
