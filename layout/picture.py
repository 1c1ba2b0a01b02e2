# PNG of a drawn block (klayout -zz -r layout/picture.py -rd gds=FILE -rd png=FILE)

import os

import pya

gds, png = globals()["gds"], globals()["png"]
view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image(png, int(globals().get("size", 900)), int(globals().get("size", 900)))
