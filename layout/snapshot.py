# core layout picture

import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "gds", "core.gds")
png = os.environ.get("CORE_PNG", os.path.join(root, "doc", "core_layout.png"))

# render every layer with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 380, 1050)
print("wrote", png)
