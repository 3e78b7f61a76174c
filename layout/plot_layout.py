# layout picture

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
HIDDEN = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (70, 5), (93, 44), (94, 20), (95, 20), (125, 44), (66, 13)}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# hide cuts and implants so the devices and wires read
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    if (props.source_layer, props.source_datatype) in HIDDEN:
        props.visible = False
        view.set_layer_properties(node, props)
    node.next()

# size the picture to the cell, with a small margin
box = view.cellview(0).cell.dbbox()
width = 1200
height = round(width * box.height() / box.width()) + 40
print(f"writing {png}")
view.save_image(png, width, height)
