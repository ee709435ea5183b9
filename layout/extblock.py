"""Adds EXTBlock (111/0) to the rppd cells of a GDS that Magic wrote.

On IHP, Magic writes rppd without EXTBlock, and without it the kit's decks see no resistor.
The PCell draws EXTBlock over the same area as the salicide block (SalBlock, 28/0) of the body,
so each cell named rppd_* gets a copy of its SalBlock on 111/0.
Usage: python layout/extblock.py build/layout/ts_core.gds   (rewrites the file in place)
"""
import sys

import klayout.db as db

SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    sal = layout.layer(*SALBLOCK)
    ext = layout.layer(*EXTBLOCK)
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    for cell in cells:
        cell.shapes(ext).insert(db.Region(cell.shapes(sal)))
    layout.write(path)
    # a block without rppd (ts_start, ts_vmid, ts_lshift) needs nothing; one that lost its
    # resistors fails LVS
    print(f"extblock: EXTBlock added to {len(cells)} rppd cell(s) in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
