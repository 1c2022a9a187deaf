# Half-delay layout picture
#
# Run from the project root after layout/half_delay.py:
#   klayout -zz -r layout/half_delay_png.py

import os

import pya

GDS = "build/layout/half_delay.gds"
PNG = "doc/half_delay_layout.png"
PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the cell with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Write a small picture
print(f"half_delay_png: writing {PNG}")
view.save_image(PNG, 1200, 880)
print(f"half_delay_png: {os.path.getsize(PNG) // 1024} kB")
