# ---------------------------------------------------------------------
# plot_layout.py  layout picture of one drawn block
# ---------------------------------------------------------------------

"""Writes a block's layout picture from the GDS that `make layout` builds.

Usage: klayout -zz -r doc/plot_layout.py [-rd gds=PATH] [-rd png=PATH]

The picture's longer side is 900 pixels, and its shape follows the block.
"""

import os

import pya

gds = globals().get("gds", "build/gds/bias_core.gds")
png = globals().get("png", "doc/bias_core_layout.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
scale = 900.0 / max(box.width(), box.height())
view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
print(f"wrote {png}")
