# Routed control logic as drawn, from the flow's final GDS
import sys

import klayout.lay as lay

gds, layers, out = sys.argv[1:4]

# Load the layout with the kit's layer colours, every level shown
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()

# Draw it on white without the pin texts, which cover the cells at this size
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(out, 800, 800)
print(f"layout: wrote {out}")
