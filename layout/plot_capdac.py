# Draws doc/sar_capdac.png from build/layout/sar_capdac.gds: klayout -zz -r layout/plot_capdac.py
import os

import pya

GDS = "build/layout/sar_capdac.gds"
PNG = "doc/sar_capdac.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1000, 560)
