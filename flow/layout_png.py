"""laoris_cal: a small picture of the routed block, from the flow's final GDS, in the platform's
layer colours (KLayout, no window). Usage: layout_png.py GDS LYP PNG [PIXELS]"""
import sys

import klayout.lay as lay

gds, lyp, png = sys.argv[1:4]
pixels = int(sys.argv[4]) if len(sys.argv) > 4 else 600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, pixels, pixels)
print(f"layout_png: {png}, {pixels} x {pixels}")
