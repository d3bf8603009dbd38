"""Renders the routed controller to a small PNG for the flow page (run by `make ctrl-picture`)."""

import os

import pya

source = globals().get("gds", "build/flow/results/ihp-sg13g2/kuras_ctrl/base/6_final.gds")
target = globals().get("png", "doc/ctrl_layout.png")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# routing layers only
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    properties.visible = properties.source_layer in (8, 10, 30, 50, 67, 126, 134) and properties.source_datatype == 0
    view.set_layer_properties(layers, properties)
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(target, 480, 480)
print(f"wrote {target}")
