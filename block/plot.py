"""Draws the routed block's GDS into a PNG with KLayout and the kit's layer colours.
Run with a Python that has KLayout's module: block/plot.py BLOCK.GDS OUT.PNG"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
PIXELS = 1600


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    gds, png = argv
    if not os.path.isfile(gds):
        raise SystemExit(f"plot: no such file {gds}; run make block first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, PIXELS, PIXELS)
    print(f"plot: wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1:])
