# Writes the GDS cases of the guard-ring check into a folder, for tests/cases/rings.tcl:
#     python3 tests/cases/rings/make_cases.py FOLDER
# Each case is one cell of the same name, in um on the 5 nm grid.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from gds_cases import Case as SharedCase, write_all  # noqa: E402

LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "nbulay": (32, 0),
    "polyres": (128, 0),
}


def Case(name):
    return SharedCase(name, LAYERS)


# Frame of one layer around the inner box, with cut boxes left out
def frame(case, layer, x0, y0, x1, y1, width, cut=None):
    region = db.Region()
    for box in ((x0 - width, y0 - width, x1 + width, y0),
                (x0 - width, y1, x1 + width, y1 + width),
                (x0 - width, y0, x0, y1),
                (x1, y0, x1 + width, y1)):
        region.insert(db.DBox(*box).to_itype(case.layout.dbu))
    if cut is not None:
        region -= db.Region(db.DBox(*cut).to_itype(case.layout.dbu))
    case.cell.shapes(case.index[layer]).insert(region)


# Ring as primitives/ring.tcl draws it: tap, contacts, Metal1 and for an n-tap its NWell
def ring(case, kind, x0, y0, x1, y1, tap_cut=None, metal_cut=None, implant_cut=None, well=True,
         sides=("bottom", "top", "left", "right"), gap=None, metal_width=None):
    width = 1.0 if kind == "ntap" else 0.6
    frame(case, "activ", x0, y0, x1, y1, width, tap_cut)
    frame(case, "metal1", x0, y0, x1, y1, metal_width or width, metal_cut)
    if kind == "ptap":
        frame(case, "psd", x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03, width + 0.06, implant_cut)
    elif well:
        frame(case, "nwell", x0 + 0.62, y0 + 0.62, x1 - 0.62, y1 - 0.62, width + 1.24)
    contacts(case, x0 - width, y0 - width, x1 + width, y1 + width, width, sides, gap)


# Contacts centred in each side at the 0.34 um pitch, the rows running corner to corner.
# A gap (start, length) leaves that stretch of the bottom row bare, with contact edges on both ends.
def contacts(case, x0, y0, x1, y1, width, sides, gap):
    cut = 0.16
    pitch = 0.34
    inset = (width - cut) / 2

    def run(first, last):
        places = []
        while first + cut <= last + 1e-6:
            places.append(round(first, 3))
            first += pitch
        return places

    rows = {"bottom": y0 + inset, "top": y1 - inset - cut}
    for side, y in rows.items():
        if side not in sides:
            continue
        if side == "bottom" and gap is not None:
            start, length = gap
            places = [round(start - cut - step * pitch, 3)
                      for step in range(int((start - x0 - inset) / pitch + 1e-6))]
            places += run(start + length, x1 - inset)
        else:
            places = run(x0 + inset, x1 - inset)
        for x in places:
            case.rect("cont", x, y, x + cut, y + cut)
    columns = {"left": x0 + inset, "right": x1 - inset - cut}
    for side, x in columns.items():
        if side in sides:
            for y in run(y0 + inset + pitch, y1 - inset - cut - 0.18):
                case.rect("cont", x, y, x + cut, y + cut)


# One gate: active strip, poly across it; a PMOS gets pSD and its own NWell with an n-tap
def device(case, kind, x, y):
    case.rect("activ", x, y, x + 2.0, y + 1.0)
    case.rect("poly", x + 0.6, y - 0.3, x + 1.4, y + 1.3)
    if kind == "pmos":
        case.rect("psd", x - 0.03, y - 0.03, x + 2.03, y + 1.03)
        case.rect("activ", x, y - 2.0, x + 2.0, y - 1.0)
        case.rect("nwell", x - 0.62, y - 2.62, x + 2.62, y + 1.62)


# A poly resistor as Magic writes it: PolyRes body between two GatPoly heads
def resistor(case, x, y):
    case.rect("polyres", x, y, x + 0.5, y + 4.0)
    case.rect("poly", x, y - 0.43, x + 0.5, y)
    case.rect("poly", x, y + 4.0, x + 0.5, y + 4.43)


def cases():
    made = []

    def new(name):
        case = Case(name)
        made.append(case)
        return case

    # clean rings
    case = new("clean_ptap_nmos")
    ring(case, "ptap", 0, 0, 10, 10)
    device(case, "nmos", 4, 4)

    case = new("clean_ntap_pmos")
    ring(case, "ntap", 0, 0, 10, 10)
    device(case, "pmos", 4, 5)

    case = new("clean_ptap_pmos")
    ring(case, "ptap", 0, 0, 10, 10)
    device(case, "pmos", 4, 5)

    case = new("clean_double")
    ring(case, "ptap", 0, 0, 10, 10)
    ring(case, "ntap", -3, -3, 13, 13)
    device(case, "nmos", 4, 4)

    case = new("clean_isolated")
    ring(case, "ptap", 0, 0, 10, 10)
    ring(case, "ntap", -3, -3, 13, 13)
    case.rect("nbulay", -3.5, -3.5, 13.5, 13.5)
    device(case, "nmos", 4, 4)

    case = new("clean_isolation_in_ptap")
    frame(case, "nwell", 1.0, 1.0, 9.0, 9.0, 2.0)
    case.rect("nbulay", 0.0, 0.0, 10.0, 10.0)
    case.rect("activ", 4.0, -0.5, 6.0, 0.5)
    ring(case, "ptap", -4, -4, 14, 14)
    device(case, "nmos", 4, 4)

    # open rings, one grid step
    case = new("tap_gap")
    ring(case, "ptap", 0, 0, 10, 10, tap_cut=(-1, 5.0, 1, 5.005))
    device(case, "nmos", 4, 4)

    case = new("metal_gap")
    ring(case, "ptap", 0, 0, 10, 10, metal_cut=(5.0, -1, 5.005, 1))
    device(case, "nmos", 4, 4)

    case = new("implant_gap")
    ring(case, "ptap", 0, 0, 10, 10, implant_cut=(9, 7.0, 11, 7.005))
    device(case, "nmos", 4, 4)

    # a side left out
    case = new("side_missing")
    ring(case, "ptap", 0, 0, 10, 10, tap_cut=(9.5, -0.5, 11, 10.5), metal_cut=(9.5, -0.5, 11, 10.5))
    device(case, "nmos", 4, 4)

    # wrong tap type
    case = new("wrong_type")
    ring(case, "ntap", 0, 0, 10, 10)
    device(case, "nmos", 4, 4)

    case = new("ptap_in_nwell")
    ring(case, "ptap", 0, 0, 10, 10)
    case.rect("nwell", -1.5, -1.5, 11.5, 11.5)
    device(case, "pmos", 4, 5)

    case = new("ntap_without_nwell")
    ring(case, "ntap", 0, 0, 10, 10, well=False)
    device(case, "nmos", 4, 4)

    case = new("double_reversed")
    ring(case, "ntap", 0, 0, 10, 10)
    ring(case, "ptap", -3, -3, 13, 13)
    device(case, "nmos", 4, 4)

    case = new("isolated_reversed")
    ring(case, "ntap", 0, 0, 10, 10)
    ring(case, "ptap", -3, -3, 13, 13)
    case.rect("nbulay", -0.5, -0.5, 10.5, 10.5)
    device(case, "nmos", 4, 4)

    # devices outside
    case = new("outside")
    ring(case, "ptap", 0, 0, 10, 10)
    device(case, "nmos", 4, 4)
    device(case, "nmos", 14, 4)

    case = new("clean_resistor")
    ring(case, "ptap", 0, 0, 10, 10)
    resistor(case, 4, 3)

    case = new("resistor_outside")
    ring(case, "ptap", 0, 0, 10, 10)
    device(case, "nmos", 4, 4)
    resistor(case, 14, 3)

    case = new("no_device")
    ring(case, "ptap", 0, 0, 10, 10)

    # Deliberate test bugs: rings untied in whole or in part. The kit lets 6 um of tap
    # run beyond a contact, so the bare stretches lie one grid step inside and past 12 um.
    case = new("no_contacts")
    ring(case, "ptap", 0, 0, 10, 10, sides=())
    device(case, "nmos", 4, 4)

    case = new("contacts_off_metal")
    ring(case, "ptap", 0, 0, 10, 10, metal_width=0.2)
    device(case, "nmos", 4, 4)

    case = new("contacts_one_side")
    ring(case, "ptap", 0, 0, 10, 10, sides=("bottom",))
    device(case, "nmos", 4, 4)

    case = new("contact_gap_inside")
    ring(case, "ptap", 0, 0, 20, 10, gap=(4.0, 12.0))
    device(case, "nmos", 9, 4)

    case = new("contact_gap_past")
    ring(case, "ptap", 0, 0, 20, 10, gap=(4.0, 12.005))
    device(case, "nmos", 9, 4)

    case = new("ntap_contact_gap_inside")
    ring(case, "ntap", 0, 0, 20, 10, gap=(4.0, 12.0))
    device(case, "pmos", 9, 5)

    case = new("ntap_contact_gap_past")
    ring(case, "ntap", 0, 0, 20, 10, gap=(4.0, 12.005))
    device(case, "pmos", 9, 5)

    return made


def main(folder):
    write_all(folder, cases(), "clean_ptap_nmos")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    main(sys.argv[1])
