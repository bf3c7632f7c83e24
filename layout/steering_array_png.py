# ----------------------------------------------------------------------------
# steering_array_png.py      Picture of the steering array layout
# ----------------------------------------------------------------------------
# Generates doc/steering_array_layout.png from build/layout/steering_array.gds.
# Run as: klayout -zz -r layout/steering_array_png.py

import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/steering_array.gds")
PNG = os.path.join(ROOT, "doc/steering_array_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(PNG, 720, 620)
print(f"wrote {PNG}")
