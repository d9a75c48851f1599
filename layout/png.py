import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECHNOLOGY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

# metals and the capacitor plates only, so that the wiring reads at this size
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0)}

# cell, image width and height in pixels
PICTURES = [("mdac", 1000, 560), ("sardac", 900, 840)]


def picture(name, width, height):
    source = os.path.join(ROOT, "build", "gds", name + ".gds")
    target = os.path.join(ROOT, "doc", name + "_layout.png")
    view = pya.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(TECHNOLOGY, "sg13g2.lyp"))
    view.max_hier()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(target, width, height)
    print("wrote", target, os.path.getsize(target), "bytes")


for name, width, height in PICTURES:
    picture(name, width, height)
