import os

import pya

# klayout -rd gds=FILE -rd png=FILE plots another layout; the core is the default
GDS = globals().get("gds") or os.environ.get("CORE_GDS", "build/gds/lufmuxbuf_core.gds")
PNG = globals().get("png") or os.environ.get("CORE_PNG", "doc/layout_core.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 400

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(PNG, WIDTH, height)
print(f"{PNG}: {WIDTH} x {height} px from {GDS}")
