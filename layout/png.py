# Writes a small PNG of a drawn cell for the documents.
# Run as: klayout -zz -r layout/png.py -rd gds=build/layout/stage1.gds -rd png=doc/stage1_layout.png
import os

import pya

PIXELS = 640

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821  gds and png come from -rd
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
height = max(1, round(PIXELS * box.height() / max(box.width(), 1e-9)))
view.save_image(png, PIXELS, min(height, 2 * PIXELS))  # noqa: F821
print(f"{png}: {PIXELS} pixels wide")  # noqa: F821
