"""doc/img/layout_logic.png from the routed logic of a flow run (its 6_final.gds), by KLayout.

Usage: $PYTHON_EXE flow/layout_png.py RESULTS_DIR [PNG]
"""
import os
import sys

import klayout.lay as lay

# signal routing above the cells' own M1 and M2, and the block's outline
COLOURS = {"M3 drawing": 0x1f77b4, "M4 drawing": 0xd62728, "M5 drawing": 0x2ca02c,
           "M6 drawing": 0xff7f0e, "M7 drawing": 0x9467bd, "Die Area": 0x000000}

results = sys.argv[1]
png = sys.argv[2] if len(sys.argv) > 2 else "doc/img/layout_logic.png"
layers = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "asap7",
                      "KLayout", "asap7.lyp")

view = lay.LayoutView()
view.load_layout(os.path.join(results, "6_final.gds"), 0)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    name = " ".join(props.name.split()[-2:])
    props.visible = name in COLOURS
    if props.visible:
        props.fill_color = props.frame_color = COLOURS[name]
        props.dither_pattern = 1 if name == "Die Area" else 0
    view.set_layer_properties(layer, props)
    layer.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
print(f"wrote {png}")
