# ----------------------------------------------------------------------------
# layout_png.py : generates the PNG of a drawn cell from its GDS
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE tools/plot/layout_png.py build/extracted/osa.gds doc/plots/osa_layout.png
# The GDS is the one that `signoff extract` writes from Magic's view.
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds_path, png_path = sys.argv[1], sys.argv[2]
layer_props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds_path, True)
view.load_layer_props(layer_props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png_path, 1000, 900)
