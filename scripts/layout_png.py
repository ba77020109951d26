# Layout picture

import os
import sys

import pya

source = globals().get("gds", "build/layout/detector_slice.gds")
target = globals().get("png", "doc/detector_slice.png")
width = int(globals().get("width", "900"))
if not os.path.exists(source):
    sys.exit(f"no layout at {source}; run make layout first")

# Colours of the layers shown: wells, diffusion, poly, the resistor body, the
# metals and the MIM capacitor
colours = {
    (31, 0): 0xd8f0d0, (1, 0): 0x40a040, (5, 0): 0xd03030, (128, 0): 0xa06030,
    (8, 0): 0x3050d0, (10, 0): 0xc040c0, (30, 0): 0x20a0a0, (50, 0): 0xe0a020,
    (67, 0): 0x8080ff, (36, 0): 0x404040, (126, 0): 0xff8040,
}
view = pya.LayoutView()
view.load_layout(source, True)
view.max_hier()
entry = view.begin_layers()
while not entry.at_end():
    properties = entry.current().dup()
    layer = (properties.source_layer, properties.source_datatype)
    properties.visible = layer in colours
    if layer in colours:
        properties.fill_color = properties.frame_color = colours[layer]
        properties.dither_pattern = 1 if layer == (31, 0) else 0 if layer in ((1, 0), (5, 0)) else 5
    view.set_layer_properties(entry, properties)
    entry.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = round(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
print(f"writing {target}, {width} x {height} pixels, {box.width() - 2:.1f} x {box.height() - 2:.1f} um")
view.save_image(target, width, height)
