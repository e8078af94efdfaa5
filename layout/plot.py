"""Render the drawn core to doc/plots/core_layout.png."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/core_layout.png"
props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

layout = view.active_cellview().layout()
box = layout.top_cell().dbbox()
print(f"core size {box.width():.1f} um x {box.height():.1f} um")
height = 1400
width = int(height * box.width() / box.height()) + 40
view.save_image(png, width, height)
