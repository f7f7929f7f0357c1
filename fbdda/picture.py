# FBDDA layout picture

import sys

import klayout.db as db
import klayout.lay as lay

# Usage: picture.py LAYOUT.gds PICTURE.png LAYER_PROPERTIES.lyp
gds, png, properties = sys.argv[1:4]

# draw every level with the kit's colours, framed by the block
print(f"picture: drawing {gds}")
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 560)
print(f"picture: wrote {png}")
