# Generates doc/comparator-layout.png from build/gds/comparator.gds

import os

import pya

GDS = "build/gds/comparator.gds"
PNG = "doc/comparator-layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 520, 900

# Render the top cell with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
print(f"rendering {GDS}")
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {PNG}: {os.path.getsize(PNG)} bytes")
