# Picture of build/layout/CELL.gds for doc/CELL_layout.png, CELL given by -rd cell=NAME

import os
import pya

SOURCE = f"build/layout/{cell}.gds"
TARGET = f"doc/{cell}_layout.png"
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

# the longer side 800 pixels, the other in proportion
extent = view.active_cellview().cell.dbbox()
scale = 800 / max(extent.width(), extent.height())
view.save_image(TARGET, round(extent.width() * scale), round(extent.height() * scale))
