# Writes doc/ota_layout.png from build/gds/ota.gds: klayout -zz -r layout/ota_png.py
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
view = pya.LayoutView()
view.load_layout(os.path.join(root, "build/gds/ota.gds"), 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc/ota_layout.png"), 800, 800)
