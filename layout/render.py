# draws doc/ota_layout.png from the GDS that layout/ota.tcl writes: $PYTHON_EXE layout/render.py
import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/ota_layout.png"

# gds layer and datatype: fill colour
colours = {
    (65, 20): 0x2ca02c, (66, 20): 0xd62728, (67, 20): 0x1f77b4, (68, 20): 0x9467bd,
    (69, 20): 0xe377c2, (70, 20): 0xff7f0e, (71, 20): 0x17becf, (64, 20): 0x555555,
    (89, 44): 0xbcbd22, (65, 44): 0x8c564b,
}

view = lay.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current().dup()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in colours
    if properties.visible:
        properties.fill_color = properties.frame_color = colours[key]
        properties.dither_pattern = 1 if key[0] >= 69 else 2
    view.set_layer_properties(layer, properties)
    layer.next()
view.zoom_fit()
view.save_image(target, 800, 1000)
