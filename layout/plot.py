# ==============================================================================
# plot.py : picture of the drawn amplifier for the documents
# ==============================================================================
# Run from the project's root after layout/ota.py:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py

import os

import pya

SOURCE = os.environ.get("OTA_GDS", "build/gds/ota.gds")
OUTPUT = os.environ.get("OTA_PNG", "doc/plots/ota_layout.png")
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
view.save_image(OUTPUT, 700, 1000)
print(f"plot written to {OUTPUT}")
