# Generates doc/lna_core_layout.png from build/layout/lna_core.gds (run after layout/lna_core.py).
import os

import pya

ROOT = os.environ.get("LNA_ROOT", os.getcwd())
GDS = os.path.join(ROOT, "build", "layout", "lna_core.gds")
PNG = os.environ.get("LNA_PNG", os.path.join(ROOT, "doc", "lna_core_layout.png"))
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
extent = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(extent)
width = int(os.environ.get("LNA_PNG_WIDTH", "1800"))
view.save_image(PNG, width, max(100, int(width * extent.height() / extent.width())))
print(f"{os.path.relpath(PNG, ROOT)}: {os.path.getsize(PNG) // 1024} kB")
