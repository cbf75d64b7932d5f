import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vco_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/vco_core_layout.png"
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# contacts and via cuts only add noise at this scale
hidden = {"6/0", "19/0", "29/0", "49/0", "66/0", "125/0", "133/0", "129/0"}

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
# outlines only, which keeps the file small
for layer in view.each_layer():
    layer.visible = layer.source.split("@")[0] not in hidden
    layer.dither_pattern = 1
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
width = 900
height = int(width * bbox.height() / bbox.width()) + 40
view.save_image(png, width, height)
print(f"{png}: {width} x {height}")
