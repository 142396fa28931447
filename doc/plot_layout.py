import os

import pya

GDS = "build/gds/biltrac_ccii.gds"
PNG = "doc/ccii_core.png"

# drawing layers shown, by GDS number
SHOWN = {1, 5, 31, 8, 10, 30, 50, 67, 126, 36, 128}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, "sg13g2")
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

for layer in view.each_layer():
    source = (layer.source_layer, layer.source_datatype)
    layer.visible = source[0] in SHOWN and source[1] == 0

view.max_hier()
view.zoom_fit()
view.save_image(PNG, 700, 1000)
