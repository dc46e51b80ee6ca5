# ----------------------------------------------------------------------------
# layout_picture.py  Draws CELL_layout.png from a built GDS
# ----------------------------------------------------------------------------
# Run after `make layout` with `klayout -zz -rd cell=NAME -r doc/layout_picture.py`
# (NAME input_stage or divider). The PNG beside this script is its output and
# is not edited by hand.
import os

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SIZES = {"input_stage": (460, 590), "divider": (400, 590)}

name = globals().get("cell", "input_stage")
if name not in SIZES:
    raise SystemExit(f"layout_picture.py: no picture size for cell {name}")
width, height = SIZES[name]

view = pya.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "layout", f"{name}.gds"))
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(HERE, f"{name}_layout.png"), width, height)
