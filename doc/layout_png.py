# Run as: klayout -zz -r doc/layout_png.py -rd gds=build/gds/ptat_core.gds -rd png=doc/ptat_core.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()

# hide implant, marker and text layers, which only clutter a small picture; MIM (36/0) stays
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (128, 0)}
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(iterator, properties)
    iterator.next()

# 900 pixels across the longer side, the other side in proportion
bbox = view.active_cellview().layout().top_cell().dbbox()
scale = 900 / max(bbox.width(), bbox.height())
view.zoom_fit()
view.save_image(png, round(bbox.width() * scale) + 20, round(bbox.height() * scale) + 20)
