# Renders a GDS to a PNG with the kit's layer colours (doc/comparator_layout.png is made by this)
import sys

import klayout.lay as lay

gds, layers, png = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 780)
