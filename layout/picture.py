# ----------------------------------------------------------------------------
# picture.py   PNG of the drawn row for the documentation
# ----------------------------------------------------------------------------
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 200)
