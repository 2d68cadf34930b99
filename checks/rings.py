# Guard-ring check on built GDS files: python3 checks/rings.py CELL.gds ...
#
# A device is a gate (GatPoly over Activ) or a poly resistor body (PolyRes,
# which Magic writes for the bodies of rppd and rhigh). A tap is an Activ
# shape that holds no gate. A p-tap has pSD over all of it and no NWell under
# it. An n-tap has no pSD on it and NWell under all of it. A guard ring is a
# tap shape with a hole. It is closed when its Metal1 has no cut across its
# width either, and it is tied when every part of its tap lies within 6 um,
# measured along the tap, of a contact (6/0) wholly under Metal1. A ring that
# is not tied is counted as open.
#
# The right ring for a device is decided by the innermost closed ring around
# it:
#   - a device outside NWell (NMOS or resistor on the p-substrate, or NMOS
#     in an isolated p-well over nBuLay) needs a p-tap ring, which may lie in
#     the isolated p-well or around the whole isolation;
#   - a device in NWell (PMOS) takes a p-tap or an n-tap ring, because the
#     MOS generator draws each PMOS island with its own n-tap and lets the
#     cell choose the ring.
#
# A tap with no hole that closes into a ring once gaps of up to 2 um are
# bridged is reported as an open ring at each gap. A ring broken in two or
# more places shows only as the devices it leaves unguarded.
#
# Left out:
#   - the net of a ring's Metal1, so a tied ring on Metal1 that reaches no
#     supply passes;
#   - contacts on taps with no hole (the n-taps of PMOS islands, device
#     taps), and on the taps of open rings;
#   - a bare stretch of up to 12 um between two contacts of a ring, which
#     the kit allows and the generator never draws;
#   - the contacts' own rules (size, spacing, Activ and Metal1 enclosure),
#     which the kit's DRC deck holds.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_input import Unreadable, plural, read_layout  # noqa: E402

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
BRIDGE_UM = 1.0

# We take the kit's reach for tie Activ beyond a contact (LU.d for n-taps,
# LU.d1 for p-taps, 6 um), which lets a ring go 12 um bare between two
# contacts, because the generator's 0.33 um between contacts comes from the
# contact pitch (Cnt.a, Cnt.b) and not from what holds the well.
TIE_UM = 6.0
STEP_UM = 0.2  # well under the generator's 1 um least hole, so growth never crosses a ring's hole


def merged(layout, cell, key):
    index = layout.find_layer(*LAYERS[key])
    region = db.Region()
    if index is not None:
        region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def single(polygon):
    region = db.Region()
    region.insert(polygon)
    return region


def hull(polygon):
    return single(db.Polygon(list(polygon.each_point_hull())))


def touches(piece, region):
    return not (piece.sized(1) & region).is_empty()


# Pieces of a ring's gap region that reach from its hole to its outside
def cuts(pieces, inside, outside):
    found = []
    for polygon in pieces.each():
        piece = single(polygon)
        if touches(piece, inside) and touches(piece, outside):
            found.append(polygon.bbox().center())
    return found


# Part of a tap farther than reach along it from the contacts
def untied(region, contacts, reach, step):
    grown = contacts & region
    left = reach
    while left > 0 and not grown.is_empty():
        grown = grown.sized(min(step, left)) & region
        left -= step
    return region - grown


class Ring:
    def __init__(self, polygon, kind):
        self.region = single(polygon)
        self.kind = kind
        self.inside = hull(polygon) - self.region
        self.area = self.inside.area()
        self.box = polygon.bbox()

    def holds(self, gate):
        return gate.bbox().inside(self.box) and not single(gate).inside(self.inside).is_empty()


def tap_kind(region, psd, nwell):
    p_part = region & psd
    n_part = region - psd
    if n_part.is_empty() and (region & nwell).is_empty():
        return "p-tap", None
    if p_part.is_empty() and (region - nwell).is_empty():
        return "n-tap", None
    if p_part.area() >= n_part.area():
        stray = n_part + (region & nwell)
        meant = "p-tap with pSD missing or NWell under it"
    else:
        stray = p_part + (region - nwell)
        meant = "n-tap with pSD on it or no NWell under it"
    stray.merge()
    return None, (meant, min(piece.bbox() for piece in stray.each()))


def check_cell(layout, cell):
    um = layout.dbu
    name = cell.name
    findings = []

    def place(point):
        return "(%.3f, %.3f) um" % (point.x * um, point.y * um)

    def span(box):
        return "(%.3f %.3f %.3f %.3f) um" % (box.left * um, box.bottom * um, box.right * um, box.top * um)

    def report(text):
        findings.append("%s: %s" % (name, text))

    activ = merged(layout, cell, "activ")
    poly = merged(layout, cell, "poly")
    psd = merged(layout, cell, "psd")
    nwell = merged(layout, cell, "nwell")
    nbulay = merged(layout, cell, "nbulay")
    metal1 = merged(layout, cell, "metal1")
    contacts = merged(layout, cell, "cont").inside(metal1)
    polyres = merged(layout, cell, "polyres")

    gates = activ & poly
    gates.merge()
    taps = activ.not_interacting(gates)
    bodies = polyres.interacting(poly)
    devices = [("gate", gate) for gate in gates.each()] + [("resistor", body) for body in bodies.each()]

    # RINGS
    rings = []
    bridge = int(round(BRIDGE_UM / um))
    reach = int(round(TIE_UM / um))
    step = int(round(STEP_UM / um))
    frame = cell.bbox().enlarged(bridge * 4, bridge * 4)
    for polygon in taps.each():
        region = single(polygon)
        if polygon.holes() == 0:
            closed = region.sized(bridge).sized(-bridge)
            if all(shape.holes() == 0 for shape in closed.each()):
                continue
            inside = closed.holes()
            outside = single(db.Polygon(frame)) - closed.hulls()
            for point in cuts(closed - region, inside, outside):
                report("ring %s is open: gap in its tap at %s" % (span(polygon.bbox()), place(point)))
            continue
        kind, stray = tap_kind(region, psd, nwell)
        ring = Ring(polygon, kind)
        if stray is not None:
            report("ring %s is no tap ring: %s at %s" % (span(ring.box), stray[0], span(stray[1])))
        outside = single(db.Polygon(frame)) - hull(polygon)
        if (region & metal1).is_empty():
            report("ring %s is open: no Metal1 on it" % span(ring.box))
            continue
        gaps = cuts(region - metal1, ring.inside, outside)
        for point in gaps:
            report("ring %s is open: gap in its Metal1 at %s" % (span(ring.box), place(point)))

        # CONTACTS
        tied = contacts.interacting(region)
        if tied.is_empty():
            report("ring %s is untied: no contact under Metal1 on its tap" % span(ring.box))
            continue
        bare = sorted((piece.bbox() for piece in untied(region, tied, reach, step).each()),
                      key=lambda box: (box.left, box.bottom))
        for box in bare:
            report("ring %s is tied only in part: its tap lies more than %.3f um from a contact under Metal1 at %s" % (
                span(ring.box), TIE_UM, span(box)))
        if not gaps and not bare:
            rings.append(ring)

    # DEVICES
    wrong = {}
    for kind, device in devices:
        around = sorted((ring for ring in rings if ring.holds(device)), key=lambda ring: ring.area)
        if not around:
            report("%s at %s lies in no closed guard ring" % (kind, place(device.bbox().center())))
            continue
        innermost = around[0]
        if innermost.kind is None:
            continue
        device_region = single(device)
        if not (device_region & nwell).is_empty():
            continue
        isolated = not (device_region & nbulay).is_empty()
        if innermost.kind != "p-tap":
            where = "an isolated p-well" if isolated else "the p-substrate"
            wrong.setdefault((id(innermost), where), [innermost, []])[1].append(device)
    for (_, where), (ring, held) in wrong.items():
        report("%s ring %s is the innermost ring of %d device%s in %s, which needs a p-tap ring (first at %s)" % (
            ring.kind, span(ring.box), len(held), plural(len(held)), where,
            place(held[0].bbox().center())))

    return findings, len(devices), len(rings)


def main(paths):
    if not paths:
        print("rings: FAIL, no GDS file given")
        return 1
    findings = []
    cells = 0
    devices = 0
    rings = 0
    for path in paths:
        try:
            layout = read_layout(path)
        except Unreadable as error:
            findings.append("%s: unreadable: %s" % (path, error))
            continue
        for cell in layout.top_cells():
            cells += 1
            found, count, closed = check_cell(layout, cell)
            if count == 0:
                found.append("%s: no device (gate or poly resistor) in %s" % (cell.name, path))
            findings += found
            devices += count
            rings += closed
    for line in findings:
        print(line)
    if findings:
        print("rings: FAIL, %d finding%s in %d file%s" % (
            len(findings), plural(len(findings)), len(paths), plural(len(paths))))
        return 1
    print("rings: PASS, %d device%s in %d closed ring%s over %d cell%s" % (
        devices, plural(devices), rings, plural(rings), cells, plural(cells)))
    return 0


if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except Exception as error:
        print("rings: FAIL, the check stopped: %s: %s" % (type(error).__name__, error))
        status = 2
    sys.exit(status)
