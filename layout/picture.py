# Draws doc/BLOCK_layout.png from build/layout/BLOCK.gds (make layout-png), for BLOCK in
# LNA_BLOCK (lna_core or lna_bias), after the block's layout script has run.
import os

import pya

ROOT = os.environ.get("LNA_ROOT", os.getcwd())
BLOCK = os.environ.get("LNA_BLOCK", "lna_core")
GDS = os.path.join(ROOT, "build", "layout", BLOCK + ".gds")
PNG = os.environ.get("LNA_PNG", os.path.join(ROOT, "doc", BLOCK + "_layout.png"))
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.exists(GDS):
    # KLayout's batch mode exits 0 on SystemExit, so leave the hard way
    print(f"layout/picture.py: {GDS} is missing: run make layout first", flush=True)
    os._exit(1)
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
