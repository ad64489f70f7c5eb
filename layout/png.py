# klayout -zz -r layout/png.py -rd gds=build/kavos_core.gds -rd png=doc/kavos_core.png
# A picture of the drawn core with the kit's layer colours.
import os

import pya

lyp = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 680)  # noqa: F821
