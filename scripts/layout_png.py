# Picture of a drawn cell for the docs, run by `make layout-png`:
#   klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG
# Layers take the kit's colours, and the view is fitted to the cell with its
# longer side 900 pixels.

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SIDE = 900

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
if box.height() > box.width():
    width, height = max(200, round(SIDE * box.width() / box.height())), SIDE
else:
    width, height = SIDE, max(200, round(SIDE * box.height() / box.width()))
view.save_image(png, width, height)
