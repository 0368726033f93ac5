# Picture of the first integrator layout

import os
import pya

root = os.getcwd()
gds = os.path.join(root, "build/layout/integrator1.gds")
png = os.path.join(root, "doc/integrator1_layout.png")

# GDS layer, purpose, colour
shown = [
    ((64, 20), 0xc8e6c8),  # nwell
    ((65, 20), 0x40a040),  # diffusion
    ((66, 20), 0xd04040),  # poly
    ((67, 20), 0xa070d0),  # li
    ((68, 20), 0x4060e0),  # metal1
    ((69, 20), 0xe08020),  # metal2
    ((70, 20), 0x20a0a0),  # metal3
    ((89, 44), 0x806020),  # capm
    ((71, 20), 0xc040a0),  # metal4
]

print("reading", gds)
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, purpose), colour in shown:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{purpose}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

# Size the picture to the block's aspect ratio
bbox = view.active_cellview().layout().top_cell().dbbox()
height = 1000
width = int(height * bbox.width() / bbox.height())
view.zoom_box(bbox.enlarged(2.0, 2.0))
view.save_image_with_options(png, width, height, 0, 0, 0, bbox.enlarged(2.0, 2.0), False)
print("wrote", png, os.path.getsize(png), "bytes")
