"""Write doc/qcore_layout.png from build/layout/qcore.gds."""
import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "qcore.gds")
PNG = os.path.join(ROOT, "doc", "qcore_layout.png")
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

# drawn layers only, from the diffusion up to the top metal
SHOWN = [(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)]

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(PNG, 640, 760)
print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
