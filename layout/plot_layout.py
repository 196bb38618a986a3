# ==============================================================================
# plot_layout.py  PNG picture of the drawn core
# ==============================================================================
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r
# layout/plot_layout.py -rd gds=build/gds/lna_core.gds -rd out=doc/layout.png

import os

import pya

WIDTH, HEIGHT = 900, 580
# drawn layers only: devices, metals, the supply grid and the MIM plates
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0),
         (31, 0), (128, 0)}

gds = globals().get("gds", "build/gds/lna_core.gds")
out = globals().get("out", "doc/layout.png")

view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
else:
    view.add_missing_layers()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(out, WIDTH, HEIGHT)
box = view.active_cellview().cell.dbbox()
print("%s: %.1f x %.1f um, %.0f um2" % (out, box.width(), box.height(), box.width() * box.height()))
