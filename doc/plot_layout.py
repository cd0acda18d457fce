# ---------------------------------------------------------------------
# plot_layout.py  bias core layout picture for the notes
# ---------------------------------------------------------------------

"""Writes doc/bias_core_layout.png from the GDS that `make layout` builds.

Usage: klayout -zz -r doc/plot_layout.py [-rd gds=PATH] [-rd png=PATH]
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
view.save_image(png, 560, 900)
print(f"wrote {png}")
