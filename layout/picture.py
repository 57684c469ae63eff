# ------------------------------------------------------------------------------
# picture.py  PNG of a drawn cell, for KLayout -zz
# ------------------------------------------------------------------------------
# klayout -zz -r layout/picture.py -rd gds=CELL.gds -rd png=CELL.png
import os

import pya

WIDTH = 480
HIDDEN = {(75, 20), (125, 20), (93, 44), (94, 20), (95, 20), (235, 4)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# markers and implants cover whole areas and hide the devices
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    info = view.cellview(0).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in HIDDEN:
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox().enlarged(1, 1)
view.zoom_box(box)
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))
