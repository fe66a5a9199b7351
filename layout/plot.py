# Generates doc/kamfe_core_layout.png from the built core, build/layout/kamfe_core.gds.
import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kamfe_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/kamfe_core_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
extent = view.active_cellview().cell.dbbox()
view.save_image(PNG, 1000, round(1000 * extent.height() / extent.width()))
print(f"wrote {PNG}")
