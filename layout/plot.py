"""Plot a drawn or routed layout"""
import os
import sys

import klayout.lay as lay

# Take the GDS, the picture and its size from the command line
gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/output_array.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "layout/output_array.png"
pixels = int(sys.argv[3]) if len(sys.argv) > 3 else 900
if not os.path.isfile(gds):
    sys.exit(f"plot: no layout at {gds}; run make layout or flow/run first")

# Draw every layer in the kit's colours, hierarchy flattened
print(f"plot: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Save a small picture for the datasheet
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, pixels, pixels)
print(f"plot: wrote {png}")
