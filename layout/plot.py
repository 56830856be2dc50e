# Layout picture of the comparator core

import json
import os

import pya

GDS = "build/gds/comparator.gds"
BLOCKS = "build/gds/comparator.blocks"
RAW = "build/gds/comparator-raw.png"
LABELS = "build/gds/comparator-labels.json"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 480, 1100
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (32, 0), (14, 0), (28, 0)}
TEXT_DATATYPE = 25

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

# Hide text, heat and implant layers, which only clutter a small picture
layout = view.cellview(0).layout()
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is None or (info.layer, info.datatype) in HIDDEN or info.datatype == TEXT_DATATYPE:
        node.visible = False

view.zoom_fit()
print(f"rendering {GDS}")
view.save_image(RAW, WIDTH, HEIGHT)

# Collect the port labels and the blocks for the annotated picture
top = layout.top_cell()
ports = []
for index in layout.layer_indexes():
    if layout.get_info(index).datatype != TEXT_DATATYPE:
        continue
    for shape in top.shapes(index).each():
        if shape.is_text():
            ports.append([shape.text_string, shape.text_dpos.x, shape.text_dpos.y])
with open(BLOCKS) as listing:
    blocks = [[name, float(bottom), float(top_)] for name, bottom, top_ in (line.split() for line in listing)]
box = view.box()
with open(LABELS, "w") as labels:
    json.dump({"image": RAW, "size": [WIDTH, HEIGHT], "box": [box.left, box.bottom, box.right, box.top],
               "ports": ports, "blocks": blocks}, labels, indent=1)
print(f"wrote {RAW} and {LABELS}: {len(ports)} port labels, {len(blocks)} blocks")
