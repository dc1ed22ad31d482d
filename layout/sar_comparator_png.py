# ==========================================================================
# sar_comparator_png.py    picture of the comparator layout
# ==========================================================================
# klayout -zz -r layout/sar_comparator_png.py -rd gds=GDS -rd png=PNG
import os

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 760)
