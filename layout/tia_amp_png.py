#!/usr/bin/env python3
# ============================================================================
# tia_amp_png.py : picture of the drawn TIA core for the datasheet
# ============================================================================

import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "tia_amp.gds")
PNG = os.path.join(ROOT, "doc", "tia_amp_layout.png")
PROPS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# Implants, markers and the densest cut layers only blur the picture
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1000, 640)
