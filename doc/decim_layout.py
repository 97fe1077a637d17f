# Draws doc/decim_layout.png from the GDS of make decim, or of the given file: $PYTHON_EXE doc/decim_layout.py [GDS]
import os
import sys

import klayout.lay as lay

GDS = "build/decim_flow/orfs/results/sky130hd/bm_sinc3/base/6_final.gds"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
OUTPUT = "doc/decim_layout.png"

path = sys.argv[1] if len(sys.argv) > 1 else GDS
if not os.path.exists(path):
    sys.exit(f"{path} is missing: run make decim first")

view = lay.LayoutView()
view.load_layout(path, True)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

# routing metals only, so the wires show over the cells
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (235, 4)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    shown = (node.source_layer, node.source_datatype) in SHOWN
    if shown != node.visible:
        node.visible = shown
        view.set_layer_properties(layers, node)
    layers.next()
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(OUTPUT, 640, 640)
print(f"wrote {OUTPUT}")
