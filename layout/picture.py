# ==============================================================================
# picture.py   README picture generated from the built detcore GDS
# ==============================================================================

import os

import pya

GDS = "build/layout/detcore.gds"
PNG = "doc/detcore_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 900

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image(PNG, WIDTH, height)
