"""Draw a small PNG of a block's GDS with the kit's layer colours: python doc/layout_png.py GDS PNG.

Run by make layout-png with $PYTHON_EXE, which has KLayout's Python module; the pictures in doc/
are its output and are not edited by hand.
"""
import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 900, 900


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(*sys.argv[1:3])
