import os

import pya

SOURCE = os.environ.get("UNAVAR_CORE_GDS", "build/layout/unavar_core.gds")
TARGET = os.environ.get("UNAVAR_CORE_PNG", "doc/img/unavar_core_layout.png")
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH = int(os.environ.get("UNAVAR_CORE_PNG_WIDTH", "1400"))

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(WIDTH * box.height() / box.width()) + 1
view.save_image_with_options(TARGET, WIDTH, height, 0, 0, 0, pya.DBox(), False)
