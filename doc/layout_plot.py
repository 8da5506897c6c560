# ------------------------------------------------------------------------------
# layout_plot.py    picture of the div23_hs layout with its ports
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "div23_hs.gds")
PNG = os.path.join(ROOT, "doc", "figures", "div23_hs_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 700

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing: run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "4")
view.set_config("text-color", "#000000")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()

# Port names only: the PCells' annotation and thermal marker layers, which
# carry the device names, are hidden.
for layer in view.each_layer():
    number = (layer.source_layer, layer.source_datatype)
    layer.visible = number[0] not in (51, 52, 63) and (number[1] != 25 or number[0] in (30, 126))
view.zoom_fit()

bounds = view.active_cellview().cell.dbbox()
height = int(WIDTH * bounds.height() / bounds.width())
view.save_image(PNG, WIDTH, height)
print(f"wrote {PNG} ({WIDTH} x {height})")
