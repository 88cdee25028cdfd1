# Flip sequencer layout picture
import os

import klayout.lay as lay

# An exception is the only way out of klayout -zz with a non-zero status;
# it swallows sys.exit
gds = "build/flow/results/ihp-sg13g2/flip_seq/base/6_final.gds"
png = "doc/images/flip_seq_layout.png"
if not os.path.isfile(gds):
    raise RuntimeError(f"flip_seq_plot: {gds} is missing; run make flow first")
print(f"flip_seq_plot: reading {gds}")

# Load with the platform's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$FLOW_HOME/platforms/ihp-sg13g2/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# Write the picture
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, 800, 800)
print(f"flip_seq_plot: wrote {png} ({os.path.getsize(png)} bytes)")
