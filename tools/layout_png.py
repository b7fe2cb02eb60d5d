# ============================================================================
# layout_png.py    PNG of a drawn layout, through KLayout
# ============================================================================
# klayout -zz -r tools/layout_png.py -rd gds=IN.gds -rd png=OUT.png -rd lyp=LAYERS.lyp

import pya

WIDTH = 600

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# height from the cell's aspect, so the picture has no empty margins
box = view.active_cellview().cell.dbbox()
height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-3)))
view.save_image(png, WIDTH, min(height, 900))
