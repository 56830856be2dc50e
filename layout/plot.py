# Generates doc/comparator-layout.png from build/gds/comparator.gds

import os

import pya

GDS = "build/gds/comparator.gds"
PNG = "doc/comparator-layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 480, 1100
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (32, 0), (14, 0), (28, 0)}

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

# Hide text, heat and implant layers, which only clutter a small picture
layout = view.cellview(0).layout()
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is None or (info.layer, info.datatype) in HIDDEN or info.datatype == 25:
        node.visible = False

view.zoom_fit()
print(f"rendering {GDS}")
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {PNG}: {os.path.getsize(PNG)} bytes")
