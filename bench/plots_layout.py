#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots_layout.py  hp_osc layout picture for the datasheet
# ---------------------------------------------------------------------------
# Generates doc/plots/hp_osc_layout.png from build/layout/hp_osc.gds (make layout).
# usage: $PYTHON_EXE bench/plots_layout.py [GDS] [PNG]

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/hp_osc.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/hp_osc_layout.png"
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Substrate-level layers hide the metal in a picture this small.
hidden = {(64, 20), (93, 44), (94, 20), (235, 4), (81, 4), (78, 44), (95, 20)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()

view.save_image(png, 520, 1400)
print(f"wrote {png}")
