"""Draws doc/detector_layout.png and doc/bias_layout.png from build/layout/ (make layout_plot).

Runs in the kit's python, $PYTHON_EXE, which has KLayout's view module.
"""

import os

import klayout.db
import klayout.lay

for cell in ("detector", "bias"):
    view = klayout.lay.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", 0)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()

    # keep the cell's aspect, 1200 pixels wide
    box = view.active_cellview().cell.dbbox()
    view.save_image(f"doc/{cell}_layout.png", 1200, max(200, round(1200 * box.height() / box.width())))
