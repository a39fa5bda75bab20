import os

import pya

layout_path = "build/layout/sec_hq.gds"
image_path = "doc/sec_hq.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(layout_path, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Fills, implants and markers hide the devices at this scale, so only wells, diffusion,
# poly, metals and the MIM layer are drawn.
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown

view.zoom_fit()
view.save_image_with_options(image_path, 1400, 620, 0, 0, 0, pya.DBox(), False)
