# Draws doc/sar_ctrl_flow.png from the routed GDS that flow/run_flow.py leaves: klayout -zz -r flow/plot_layout.py
import os

import pya

GDS = "build/flow/results/ihp-sg13g2/sar_ctrl/base/6_final.gds"
PNG = "doc/sar_ctrl_flow.png"
LAYERS = os.path.join(os.environ["FLOW_HOME"], "platforms/ihp-sg13g2/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 560, 560)
