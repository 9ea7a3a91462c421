import os
import sys

import pya

GDS = os.environ.get("GDS", "build/gds/mix2.gds")
PNG = os.environ.get("PNG", "doc/mix2_layout.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.exists(GDS):
    print(f"png: {GDS} is missing; run make layout first", file=sys.stderr)
    sys.exit(1)
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 700, 900)
print(f"png: {PNG} drawn from {GDS}")
