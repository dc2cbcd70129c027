# Layout pictures for the README and datasheet
#
# Generates doc/layout_CELL.png from build/layout/CELL.gds with the kit's layer
# colours, for the cells named on the command line. Run by `make plots`.
import os
import sys

import klayout.lay as lay

cells = sys.argv[1:]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for cell in cells:
    gds = f"build/layout/{cell}.gds"
    png = f"doc/layout_{cell}.png"
    if not os.path.exists(gds):
        sys.exit(f"error: {gds} is missing, run make layout first")

    # draw every layer from the top cell down
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, 900, 600)
    print(f"wrote {png}")
