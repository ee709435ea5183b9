"""Draws one small PNG of the drawn analog blocks side by side, for the README.

Each GDS is read into one layout and its top cell placed in a row, bottom-aligned, 8 um apart, in
the order given; each is labelled with its name under it. Usage:
$PYTHON_EXE layout/plot_blocks.py docs/analog_layout.png build/layout/ts_core.gds ...
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 8.0
WIDTH, HEIGHT = 1400, 420  # pixels; the row is about 260 x 70 um
TEXT = (63, 0)  # a layer the kit's layer table shows, for the names


def main(png, gdss):
    if not gdss:
        raise SystemExit("plot_blocks: no GDS given")
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell("analog")
    text = out.layer(*TEXT)
    x = 0.0
    for gds in gdss:
        src = db.Layout()
        src.read(gds)
        cell = src.top_cell()
        new = out.create_cell(cell.name)
        new.copy_tree(cell)
        box = new.dbbox()
        trans = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(new.cell_index(), trans))
        top.shapes(text).insert(db.DText(cell.name, db.DTrans(x, -4.0)))
        x += box.width() + GAP_UM
    tmp = png + ".gds"
    out.write(tmp)
    view = lay.LayoutView()
    view.load_layout(tmp, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    os.remove(tmp)
    print(f"plot_blocks: wrote {png} ({os.path.getsize(png) // 1024} kB) from {len(gdss)} blocks")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
