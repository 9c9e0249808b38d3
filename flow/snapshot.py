# sequencer layout picture

import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "flow", "results", "ihp-sg13g2", "vencol_seq", "base", "6_final.gds")
png = os.environ.get("SEQ_PNG", os.path.join(root, "doc", "seq_layout.png"))

# render every layer with the kit's colours
if not os.path.isfile(gds):
    raise SystemExit(f"{gds} is missing: run flow/seq_flow.sh first")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 600, 600)
print("wrote", png)
