# ----------------------------------------------------------------------------
# routed_png.py              Picture of the routed sequencer
# ----------------------------------------------------------------------------
# Generates doc/sequencer_routed.png from the flow's 6_final.gds.
# Run as: $PYTHON_EXE flow/sequencer/routed_png.py [6_final.gds]
# The default GDS is where flow/sequencer/run.sh leaves it without SIGNOFF_DIR.

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GDS = os.path.join(ROOT, "build/sequencer_flow/results/ihp-sg13g2/sequencer/base/6_final.gds")
PNG = os.path.join(ROOT, "doc/sequencer_routed.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

gds = sys.argv[1] if len(sys.argv) > 1 else GDS
if not os.path.isfile(gds):
    sys.exit(f"no GDS at {gds}: run flow/sequencer/run.sh first")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(PNG, 640, 640)
print(f"wrote {PNG}")
