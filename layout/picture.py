# PNG of a GDS cell, drawn with the kit's layer colours
# klayout -zz -r layout/picture.py -rd gds=FILE -rd cell=NAME -rd png=FILE [-rd size=WxH]
import os

import pya

size = globals().get("size", "1600x900")
width, height = (int(value) for value in size.split("x"))
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
layout = view.cellview(0).layout()
view.select_cell(layout.cell(cell).cell_index(), 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
