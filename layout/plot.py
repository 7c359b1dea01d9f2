"""Renders a drawn layout to a small PNG with the kit's layer colours (doc/buffer_layout.png).

    $PYTHON_EXE layout/plot.py build/gds/buffer.gds doc/buffer_layout.png
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("text-visible", "false")     # the PCells' value texts hide the drawing at this size
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 640)
