"""Picture of the drawn reference core for the documentation."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# M5 and the MIM contacts cover everything below them, so they stay hidden
hidden = {(72, 20), (71, 44), (72, 44), (89, 44), (97, 44), (70, 20), (88, 44)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.zoom_fit()
view.save_image(png, 760, 900)
