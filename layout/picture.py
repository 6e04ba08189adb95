import sys

import klayout.lay as lay

# GDS layer, fill colour, dither pattern
LAYERS = [
    ((67, 20), 0xb08050, 1),   # li1
    ((68, 20), 0x3060ff, 5),   # met1
    ((69, 20), 0xc040c0, 9),   # met2
    ((70, 20), 0x20a040, 2),   # met3
    ((89, 44), 0xe0a000, 3),   # capm
    ((71, 20), 0xd03020, 5),   # met4
    ((72, 20), 0xe0a000, 3),   # met5
]

if len(sys.argv) not in (3, 4):
    sys.exit("usage: picture.py LAYOUT.gds OUT.png [PIXELS]")
source, target = sys.argv[1:3]
size = int(sys.argv[3]) if len(sys.argv) == 4 else 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, pattern in LAYERS:
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image(target, size, size)

layout = view.cellview(index).layout()
box = layout.top_cell().dbbox()
print(f"{layout.top_cell().name}: {box.width():.2f} um by {box.height():.2f} um")
