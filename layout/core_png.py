import os

import pya

SOURCE = os.environ.get("UNAVAR_CORE_GDS", "build/layout/unavar_core.gds")
TARGET = os.environ.get("UNAVAR_CORE_PNG", "doc/img/unavar_core_layout.png")
WIDTH = 1200

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.max_hier()

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(TARGET, WIDTH, height, 0, 0, 0, box, False)
