# ============================================================================
# plot_layout.py    generates doc/pisfe_core_layout.png from the core GDS
# ============================================================================

# Run under klayout -zz, for example
#   klayout -zz -rd gds=build/gds/pisfe_core.gds -rd png=doc/pisfe_core_layout.png -r layout/plot_layout.py

import os

import pya

gds = globals().get("gds", "build/gds/pisfe_core.gds")
png = globals().get("png", "doc/pisfe_core_layout.png")
width = int(globals().get("width", 1600))
height = int(globals().get("height", 800))

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# kit colours where the PDK carries them
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)

view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
print(f"wrote {png}")
