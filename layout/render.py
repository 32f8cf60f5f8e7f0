import sys

import pya

gds, png = sys.argv[1], sys.argv[2]
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(sys.argv[3])
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 600, 1000)
