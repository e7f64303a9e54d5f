# PNG of GDS cells side by side, drawn with the kit's layer colours
# klayout -zz -r layout/picture.py -rd gds=FILE[,FILE...] -rd cell=NAME[,NAME...] -rd png=FILE [-rd size=WxH]
import os

import pya

size = globals().get("size", "1600x900")
width, height = (int(value) for value in size.split("x"))
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
files, names = gds.split(","), cell.split(",")
if len(files) != len(names):
    raise ValueError("picture: one cell name for each GDS file")

# one layout holds every cell, placed left to right with a gap of 10 um
layout = pya.Layout()
for path in files:
    layout.read(path)
top = layout.create_cell("picture")
x = 0
for name in names:
    placed = layout.cell(name)
    if placed is None:
        raise ValueError(f"picture: no cell {name}")
    box = placed.bbox()
    top.insert(pya.CellInstArray(placed.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + int(10 / layout.dbu)

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.select_cell(top.cell_index(), 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
