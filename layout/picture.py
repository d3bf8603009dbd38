"""Renders the drawn mirror_array to a small PNG for the layout page (run by `make picture`)."""

import os

import pya

source = globals().get("gds", "build/gds/mirror_array.gds")
target = globals().get("png", "doc/mirror_array.png")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(target, 900, 660)
print(f"wrote {target}")
