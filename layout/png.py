# =============================================================================
# png.py   Picture of the core layout for the documents
# =============================================================================
"""Draw a GDS with the kit's layer colours into a PNG (run with $PYTHON_EXE)."""

import os
import sys

import pya

SIZE = 900


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                       "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)


if __name__ == "__main__":
    main()
