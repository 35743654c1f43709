# ==============================================================================
# plot.py : picture of a drawn block for the documents
# ==============================================================================
# Run from the project's root after the block's layout script:
#   PLOT_GDS=build/gds/bank.gds PLOT_PNG=doc/plots/bank_layout.png \
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py

import os

import pya

SOURCE = os.environ.get("PLOT_GDS", "build/gds/ota.gds")
OUTPUT = os.environ.get("PLOT_PNG", "doc/plots/ota_layout.png")
HEIGHT = 1000      # pixels, the width follows the cell
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Layers shown, bottom first
SHOWN = [(31, 0), (1, 0), (14, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)]

if not os.path.isfile(SOURCE):
    raise SystemExit(f"no layout at {SOURCE}")

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(PROPERTIES)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(OUTPUT, round(HEIGHT * box.width() / box.height()), HEIGHT)
print(f"plot written to {OUTPUT}")
