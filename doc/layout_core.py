# Draws doc/layout_core.png from the GDS of make layout: $PYTHON_EXE doc/layout_core.py
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS_DIR = "build/layout"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
OUTPUT = "doc/layout_core.png"

# bm_sc1 on the left, bm_ota1 to its right, bottoms aligned
layout = db.Layout()
for cell in ("bm_sc1", "bm_ota1"):
    path = os.path.join(GDS_DIR, cell + ".gds")
    if not os.path.exists(path):
        sys.exit(f"{path} is missing: run make layout first")
    layout.read(path)
top = layout.create_cell("core")
sc1 = layout.cell("bm_sc1")
ota1 = layout.cell("bm_ota1")
sc1_box = sc1.bbox()
ota1_box = ota1.bbox()
gap = int(10 / layout.dbu)
top.insert(db.CellInstArray(sc1.cell_index(), db.Trans(-sc1_box.left, -sc1_box.bottom)))
top.insert(db.CellInstArray(ota1.cell_index(), db.Trans(sc1_box.width() + gap - ota1_box.left, -ota1_box.bottom)))
combined = "build/layout/core_view.gds"
layout.write(combined)

view = lay.LayoutView()
view.load_layout(combined, True)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(OUTPUT, 1200, 640)
print(f"wrote {OUTPUT}")
