# ------------------------------------------------------------------------------
# plot.py   PNG of GDS layouts with the kit's layer colours
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = [arg for arg in sys.argv[1:] if arg.endswith(".gds")]
png = next(arg for arg in sys.argv[1:] if arg.endswith(".png"))
width = next((int(arg) for arg in sys.argv[1:] if arg.isdigit()), 1200)
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Several cells stand side by side, bottoms aligned, 20 um apart
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("plot")
x = 0.0
for path in gds:
    part = db.Layout()
    part.read(path)
    source = part.top_cell()
    cell = layout.create_cell(source.name)
    cell.copy_tree(source)
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 20.0

view = lay.LayoutView()
view.show_layout(layout, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.box()
view.save_image(png, width, int(width * box.height() / box.width()))
