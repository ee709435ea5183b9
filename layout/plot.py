"""Draws a small PNG of the drawn core for the docs, with the kit's layer colours.

Usage: $PYTHON_EXE layout/plot.py build/layout/ts_core.gds docs/ts_core_layout.png
"""
import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 900, 1010  # pixels; the core is about 61 x 68 um


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"plot: wrote {png} ({os.path.getsize(png) // 1024} kB) from {gds}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
