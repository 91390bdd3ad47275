# Window core layout picture

import os
import sys

import pya

gds = os.environ.get("LAYOUT_GDS", "build/layout/onelac_window.gds")
png = os.environ.get("LAYOUT_PNG", "doc/window_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the layout with the PDK's layer colours
print(f"plot: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Hide the implant and marker layers, which cover the devices
hidden = {"pSD", "nSD", "ThickGateOx", "EXTBlock", "TEXT"}
for layer in view.each_layer():
    if layer.source_name in hidden or layer.name.split(".")[0] in hidden:
        layer.visible = False

view.zoom_fit()
view.save_image(png, 1100, 640)
size = os.path.getsize(png)
print(f"plot: wrote {png}, {size // 1024} kB")
if size > 150 * 1024:
    sys.exit("plot: picture larger than 150 kB")
