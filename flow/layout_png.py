# ==============================================================================
# layout_png.py  --  picture of the routed logic for the documents
# ==============================================================================
# klayout -zz -r flow/layout_png.py: reads the flow's 6_final.gds with the
# kit's layer colours and writes doc/flow_layout.png (FLOW_GDS and FLOW_PNG
# override).
import os

import pya

GDS = os.environ.get("FLOW_GDS", "build/flow/results/ihp-sg13g2/dumaq_ctrl/base/6_final.gds")
PNG = os.environ.get("FLOW_PNG", "doc/flow_layout.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 640, 640)
print(f"wrote {PNG}")
