# ---------------------------------------------------------------------------
# plot.py   PNG picture of a GDS layout
# ---------------------------------------------------------------------------

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH_PX = 640

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# keep the picture's aspect ratio that of the cell
box = view.active_cellview().cell.dbbox()
height_px = max(1, round(WIDTH_PX * box.height() / box.width()))
view.zoom_box(box.enlarged(0.5, 0.5))
view.save_image(png, WIDTH_PX, height_px)
