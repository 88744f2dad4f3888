# ============================================================================
# plot.py   PNG of a drawn or routed layout
# ============================================================================
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/div23_cml.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout_div23_cml.png"
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (1000, 280)
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
