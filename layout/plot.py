# Core layout picture
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
window = [float(v) for v in sys.argv[4:8]] if len(sys.argv) > 7 else None

# layers drawn, bottom up: (layer, datatype, colour)
layers = [
    (31, 0, 0x9090ff), (1, 0, 0x40c040), (5, 0, 0xd04040), (128, 0, 0xff8000),
    (8, 0, 0x4060ff), (10, 0, 0xe0c000), (30, 0, 0x00c0c0), (50, 0, 0xc000c0),
]

# open the layout with only these layers
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in layers:
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if layer in (31, 128) else 5
    node.transparent = True
    view.insert_layer(view.end_layers(), node)

# fit the picture to the cell, or to the window given in um
print(f"plot: {gds}")
box = db.DBox(*window) if window else view.active_cellview().cell.dbbox().enlarged(2, 2)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"plot: wrote {png}, {width} x {height} px")
