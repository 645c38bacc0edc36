# ==============================================================================
# gds_png.py  --  a layout's picture for the documents
# ==============================================================================
# klayout -zz -r layout/gds_png.py, with KLAYOUT_PATH at the kit's klayout
# folder: reads GDS with the kit's layer colours and writes PNG, WIDTH x
# HEIGHT pixels, with or without the texts (TEXTS 1 or 0). make layout-png
# draws div2's drawing, make flow-png the routed logic.
import os

import pya

GDS = os.environ["GDS"]
PNG = os.environ["PNG"]
WIDTH = int(os.environ.get("WIDTH", "640"))
HEIGHT = int(os.environ.get("HEIGHT", "640"))
TEXTS = os.environ.get("TEXTS", "0") == "1"
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true" if TEXTS else "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {PNG}")
