"""Render a GDS to a small PNG with KLayout's layer colours from the kit (sg13g2.lyp)."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, 0)
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 620)
print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")
