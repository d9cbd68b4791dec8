"""Adds EXTBlock (111/0) over each rppd of a GDS that Magic wrote, which leaves that layer out (run by `make layout`)."""
import sys

import klayout.db as db

POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
# the kit's PCell covers body and heads with EXTBlock beyond pSD's 0.18 um; Magic's own rule grows the poly by 0.18
GROW_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        return
    grow = int(round(GROW_UM / layout.dbu))
    block = (poly.interacting(bodies) + bodies).merged().sized(grow)
    # merged across gaps under the 0.31 um space rule, as Magic's rule does
    block = block.sized(155).sized(-155)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)


if __name__ == "__main__":
    for gds in sys.argv[1:]:
        main(gds)
