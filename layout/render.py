# ----------------------------------------------------------------------------
# render.py  PNG of a drawn leaf, for the datasheet
# ----------------------------------------------------------------------------
# klayout -zz -r layout/render.py -rd gds=build/layout/stage1.gds -rd png=doc/layout_stage1.png
import os

import pya

WIDTH = 900

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-3)))
view.save_image(png, WIDTH, height)
print(f"{png}: {box.width():.1f} x {box.height():.1f} um")
