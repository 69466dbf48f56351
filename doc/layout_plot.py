"""Draws doc/detector_layout.png from build/layout/detector.gds (make layout_plot).

Runs in the kit's python, $PYTHON_EXE, which has KLayout's view module.
"""

import os
import sys

import klayout.lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/detector.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/detector_layout.png"

view = klayout.lay.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
view.save_image(target, 1200, 380)
