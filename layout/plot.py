# Writes doc/plots/pump_layout.png from build/layout/pump.gds; run with $PYTHON_EXE (KLayout's module) after make layout
import os
import sys

import klayout.db as db
import klayout.lay as lay

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pump.gds"
out = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/pump_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(f"{pdk}/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Magic adds a tap-density marker (81/14) over the top cell, which hides nothing but is drawn as a bright frame
for layer in view.each_layer():
    if layer.source_layer == 81 and layer.source_datatype == 14:
        layer.visible = False
layout = view.cellview(0).layout()
top = layout.cell("pump")
view.select_cell(top.cell_index(), 0)
view.max_hier()
view.zoom_box(top.dbbox().enlarged(5, 5))
view.save_image(out, 700, 1080)
