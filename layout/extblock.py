"""Add EXTBlock over the poly resistors of a GDS file that Magic wrote."""

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d: EXTBlock encloses the resistor poly by 0.18 um
ENCLOSURE = 0.18
# EXTB.b: gaps under 0.31 um between blocks are filled
MERGE = 0.16


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="file to update in place")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"extblock: {args.gds} has {len(tops)} top cells, expected one")
    top = tops[0]

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    bodies = region(POLYRES)
    if bodies.is_empty():
        print(f"extblock: no resistor in {top.name}")
        return

    # Magic draws the body as PolyRes and only the heads as GatPoly.
    resistors = (bodies + region(GATPOLY).interacting(bodies)).merged()
    grow = round(ENCLOSURE / layout.dbu)
    close = round(MERGE / layout.dbu)
    block = resistors.sized(grow).sized(close).sized(-close)
    block = (block + region(EXTBLOCK)).merged()

    shapes = top.shapes(layout.layer(*EXTBLOCK))
    shapes.clear()
    shapes.insert(block)
    layout.write(args.gds)
    print(f"extblock: {bodies.count()} resistor bodies in {top.name}, {block.count()} EXTBlock shapes")


if __name__ == "__main__":
    main()
