# Picture of build/layout/csa.gds for doc/csa_layout.png

import os
import pya

SOURCE = "build/layout/csa.gds"
TARGET = "doc/csa_layout.png"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (128, 0), (36, 0), (126, 0)}
OUTLINED = {(31, 0), (36, 0), (126, 0)}

view = pya.LayoutView()
view.load_layout(SOURCE, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in SHOWN
    if key in OUTLINED:
        properties.dither_pattern = 1
    view.set_layer_properties(layers, properties)
    layers.next()
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(TARGET, 800, 800)
