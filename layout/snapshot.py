# Layout snapshot for the documents

import os

import pya

# Read the drawn cell with the kit's layer colours
gds = os.environ.get("GDS", "build/gds/ellna_lna1.gds")
png = os.environ.get("PNG", "doc/ellna_lna1_layout.png")
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
print(f"snapshot: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Hide the via arrays, which turn the plates into solid grey at this scale
hidden = {(70, 44), (69, 44), (68, 44), (67, 44), (66, 44)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
view.zoom_fit()

# Write a small picture
view.save_image(png, 1000, 620)
print(f"snapshot: wrote {png} ({os.path.getsize(png)} bytes)")
