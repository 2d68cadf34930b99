# Writes the GDS cases of benches/buffer/drawn_well.py into a folder, for
# tests/cases/drawn_well.tcl and tests/cases/buffer_wells.tcl:
#     python3 tests/cases/drawn_well/make_cases.py FOLDER
# Each case is one top cell of the same name, in um.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from gds_cases import Case as SharedCase, write_all  # noqa: E402

LAYERS = {
    "activ": (1, 0),
    "nwell": (31, 0),
}


def Case(name, layers=LAYERS):
    return SharedCase(name, layers)


def polygon(case, layer, points):
    case.cell.shapes(case.index[layer]).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))


def cases():
    made = []

    def new(name, layers=LAYERS):
        case = Case(name, layers)
        made.append(case)
        return case

    # one NWell
    case = new("rectangle")
    case.rect("nwell", 1, 2, 21, 26.5)
    case.rect("activ", 3, 4, 19, 24.5)

    case = new("l_shape")
    polygon(case, "nwell", [(0, 0), (12.5, 0), (12.5, 4.2), (3.1, 4.2), (3.1, 9.7), (0, 9.7)])
    case.rect("activ", 30, 0, 40, 10)

    case = new("overlap")
    case.rect("nwell", 0, 0, 8, 5)
    case.rect("nwell", 6, 3, 14, 10)

    # the second box of overlap, drawn in a sub-cell placed at (6, 3)
    case = new("placed")
    case.rect("nwell", 0, 0, 8, 5)
    part = case.layout.create_cell("placed_part")
    part.shapes(case.index["nwell"]).insert(db.DBox(0, 0, 8, 7))
    case.cell.insert(db.DCellInstArray(part.cell_index(), db.DTrans(db.DVector(6, 3))))

    # not one NWell
    case = new("separate")
    case.rect("nwell", 0, 0, 5, 5)
    case.rect("nwell", 10, 0, 15, 5)

    case = new("no_nwell", {"activ": LAYERS["activ"]})
    case.rect("activ", 0, 0, 5, 5)

    case = new("ring")
    for box in ((0, 0, 10, 3), (0, 7, 10, 10), (0, 3, 3, 7), (7, 3, 10, 7)):
        case.rect("nwell", *box)

    case = new("two_tops")
    case.rect("nwell", 0, 0, 5, 5)
    other = case.layout.create_cell("two_tops_other")
    other.shapes(case.index["nwell"]).insert(db.DBox(0, 0, 5, 5))

    return made


def main(folder):
    write_all(folder, cases(), "rectangle")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    main(sys.argv[1])
