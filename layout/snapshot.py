import os

import pya

WIDTH = 800
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(input, True)
layout = view.cellview(index).layout()
if layout.top_cell() is None or layout.top_cell().bbox().empty():
    raise SystemExit(f"{input}: no top cell or an empty one")
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
box = layout.top_cell().dbbox()
height = max(1, round(WIDTH * box.height() / box.width()))
view.save_image_with_options(output, WIDTH, height, 0, 0, 0, box.enlarged(box.width() * 0.01, box.height() * 0.01), False)
print(f"{output} {WIDTH} x {height} px")
