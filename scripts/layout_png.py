"""Plot a block's GDS from build/gds into doc/layout_BLOCK.png."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
HIDDEN = {(95, 20), (93, 44), (94, 20), (125, 44)}   # npc and implants hide the devices
LONG_SIDE = 1000


def plot(block):
    view = lay.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "gds", block + ".gds"), True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if (properties.source_layer, properties.source_datatype) in HIDDEN:
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
    scale = LONG_SIDE / max(box.width(), box.height())
    width = max(200, int(box.width() * scale))
    height = max(120, int(box.height() * scale))
    view.resize(width, height)
    view.zoom_box(box)
    path = os.path.join(ROOT, "doc", "layout_" + block + ".png")
    view.save_image(path, width, height)
    print(path, os.path.getsize(path), "bytes")


if __name__ == "__main__":
    for name in sys.argv[1:]:
        plot(name)
