# Draws doc/comparator_layout.png from build/layout/comparator.gds (generated, do not edit the PNG).
# Run from the project root: klayout -zz -r scripts/layout_png.py

import os

import pya

pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
gds = "build/layout/comparator.gds"
png = "doc/comparator_layout.png"

if not os.path.exists(gds):
    raise SystemExit(f"{gds} is missing: run make layout first")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(pdk, "libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# implants, markers and fill only hide the devices
hidden = {(64, 16), (64, 59), (93, 44), (94, 20), (95, 20), (81, 4), (235, 4), (125, 44), (75, 20)}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

view.zoom_fit()
view.save_image_with_options(png, 1200, 340, 0, 0, 0, pya.DBox(), False)
print(f"wrote {png}")
