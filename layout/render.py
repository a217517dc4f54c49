# Renders the core's GDS to a PNG with the kit's layer colours.
# klayout -zz -r layout/render.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
import os

import pya

gds = globals().get("gds", "build/layout/core.gds")
png = globals().get("png", "doc/core_layout.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 940)
print(f"wrote {png}")
