# ----------------------------------------------------------------------------
# input_stage_layout.py  Draws input_stage_layout.png from the built GDS
# ----------------------------------------------------------------------------
# Run after `make layout` with `klayout -zz -r doc/input_stage_layout.py`.
# The PNG beside this script is its output and is not edited by hand.
import os

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
WIDTH, HEIGHT = 460, 590

view = pya.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "layout", "input_stage.gds"))
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(HERE, "input_stage_layout.png"), WIDTH, HEIGHT)
