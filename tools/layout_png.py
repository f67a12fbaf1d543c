# ==============================================================================
# layout_png.py -- picture of a GDS layout for the datasheet
# ==============================================================================
#
# klayout -zz -r tools/layout_png.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS]

import os

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

width = int(globals().get("width", "900"))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
if os.path.isfile(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, width)
