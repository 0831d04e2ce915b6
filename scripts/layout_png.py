# Run as: klayout -zz -r scripts/layout_png.py -rd gds=build/gds/pair.gds -rd png=doc/pair.png
import os

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.remove_unused_layers()
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 900)
