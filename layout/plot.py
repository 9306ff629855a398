import os

import pya

# klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG
gds_path, png_path = gds, png  # noqa: F821
technology = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech"

view = pya.LayoutView()
view.load_layout(gds_path, False)
view.load_layer_props(technology + "/sg13g2.lyp")
view.max_hier()

# the implant, marker and heat layers hide the devices, so only wells, active, poly and wiring are shown
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (31, 0), (28, 0), (128, 0)}
properties = view.begin_layers()
while not properties.at_end():
    layer = properties.current()
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
    properties.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png_path, 1400, 900)
