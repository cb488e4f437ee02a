# ------------------------------------------------------------------------------
# routed_image.py    PNG of the routed logic block
# ------------------------------------------------------------------------------

# Run as: klayout -zz -r flow/routed_image.py -rd gds=GDS -rd png=PNG

import os

import pya

SIZE = 640

layers = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, SIZE, SIZE)
