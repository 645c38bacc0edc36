# ==============================================================================
# div2_png.py  --  picture of the div2 layout for the documents
# ==============================================================================
# klayout -zz -r layout/div2_png.py: reads build/layout/div2.gds with the kit's
# layer colours and writes doc/div2_layout.png (DIV2_GDS and DIV2_PNG override).
import os

import pya

GDS = os.environ.get("DIV2_GDS", "build/layout/div2.gds")
PNG = os.environ.get("DIV2_PNG", "doc/div2_layout.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 1200)
print(f"wrote {PNG}")
