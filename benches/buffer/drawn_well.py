# Area and perimeter of the one NWell of a drawn cell, for the well junctions
# of the buffer's testbenches: python3 benches/buffer/drawn_well.py CELL.gds
# prints "nwell AREA_UM2 PERIMETER_UM". A cell whose NWell is not exactly one
# polygon without holes fails, because its junction would need more than one
# instance.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "checks"))
from gds_input import Unreadable, plural, read_layout  # noqa: E402

NWELL = (31, 0)


def nwell_outline(path):
    layout = read_layout(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable("has %d top cells, not one" % len(tops))
    index = layout.find_layer(*NWELL)
    region = db.Region()
    if index is not None:
        region = db.Region(tops[0].begin_shapes_rec(index))
    region.merge()
    polygons = list(region.each())
    if len(polygons) != 1:
        raise Unreadable("has %d NWell polygons, not one" % len(polygons))
    polygon = polygons[0]
    if polygon.holes() != 0:
        raise Unreadable("has an NWell with %d hole%s" % (polygon.holes(), plural(polygon.holes())))
    return polygon.area() * layout.dbu ** 2, polygon.perimeter() * layout.dbu


def main(arguments):
    if len(arguments) != 1:
        print("drawn_well.py: usage: python3 benches/buffer/drawn_well.py CELL.gds", file=sys.stderr)
        return 2
    try:
        area, perimeter = nwell_outline(arguments[0])
    except Unreadable as error:
        print("drawn_well.py: %s: %s" % (arguments[0], error), file=sys.stderr)
        return 1
    print("nwell %.6f %.6f" % (area, perimeter))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
