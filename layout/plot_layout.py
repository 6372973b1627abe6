#!/usr/bin/env python3
# ============================================================================
# plot_layout.py   PNG view of a drawn cell
# ============================================================================
import os
import sys

import klayout.lay as lay

PIXELS = 600


def main(gds, png):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, PIXELS, PIXELS)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
