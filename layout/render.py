"""PNG of a drawn cell with the kit's layer colours: render.py GDS PNG."""

import os
import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(target, 900, 700)
