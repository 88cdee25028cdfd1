# Layout picture
import os

import klayout.lay as lay

# An exception is the only way out of klayout -zz with a non-zero status;
# it swallows sys.exit
cell = globals().get("cell")
if not cell:
    raise RuntimeError("plot: give the cell, as -rd cell=NAME")
gds = f"build/layout/{cell}.gds"
png = f"doc/images/{cell}.png"
if not os.path.isfile(gds):
    raise RuntimeError(f"plot: {gds} is missing; build the layout first")
print(f"plot: reading {gds}")

# Load with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# Write the picture
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, 1200, 800)
print(f"plot: wrote {png} ({os.path.getsize(png)} bytes)")
