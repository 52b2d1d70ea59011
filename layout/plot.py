# ============================================================================
# plot.py   A PNG of a GDS cell with the kit's layer colours
# ============================================================================
# Run under $PYTHON_EXE (KLayout's Python):  plot.py IN.gds OUT.png [WIDTH]

import os
import sys

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
box = view.box()
height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
view.save_image(sys.argv[2], width, height)
