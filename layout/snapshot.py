import os
import pya

folder = os.environ.get("LAYOUT_DIR", "build/layout")
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

for name in os.environ.get("CELLS", "nowtel_cmfb").split():
    view = pya.LayoutView()
    view.load_layout(os.path.join(folder, name + ".gds"), True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(os.path.join("doc", name + ".png"), 1200, 500)
