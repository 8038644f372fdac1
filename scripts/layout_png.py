# ------------------------------------------------------------------------------
# layout_png.py  --  small PNG of a drawn cell from its GDS
# ------------------------------------------------------------------------------

# Run by KLayout:
#   klayout -zz -r scripts/layout_png.py -rd gds=build/gds/CELL.gds -rd png=doc/CELL.png

import os
import sys

import klayout.lay as lay

WIDTH = 640
HEIGHT = 480

gds_path = globals().get("gds")
png_path = globals().get("png")
if not gds_path or not png_path:
    sys.exit("layout_png: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds_path):
    sys.exit(f"layout_png: {gds_path}: no such file")

layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds_path, True)
if os.path.isfile(layer_properties):
    view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()
view.save_image(png_path, WIDTH, HEIGHT)
print(f"layout_png: wrote {png_path}")
