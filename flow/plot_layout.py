"""Plot the routed sequencer"""
import os
import sys

import klayout.lay as lay

# Take the GDS and the picture from the command line
routed = "build/flow/orfs/results/ihp-sg13g2/ramp_sequencer/base/6_final.gds"
gds = sys.argv[1] if len(sys.argv) > 1 else routed
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/sequencer_layout.png"
if not os.path.isfile(gds):
    sys.exit(f"plot_layout: no layout at {gds}; run flow/run first")

# Draw every layer in the kit's colours, hierarchy flattened
print(f"plot_layout: reading {gds}")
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
view.save_image(png, 800, 800)
print(f"plot_layout: wrote {png}")
