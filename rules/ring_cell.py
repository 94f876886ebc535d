#!/usr/bin/env python3
import os
import sys

import klayout.db as db

DNWELL = (64, 18)
NWELL = (64, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_TEXT = [(68, 5), (68, 16), (68, 20)]

GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record, length 6

# Contacts that join one conducting layer to the next, as (contact, lower, upper)
JOINS = [("licon", "ptap", "li"), ("licon", "ntap", "li"), ("mcon", "li", "met1")]
NAMES = {"ptap": "p+ tap", "ntap": "n+ tap", "li": "li", "met1": "met1"}


class Cell:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def labels(self, text, layers=None):
        found = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if layers is not None and (info.layer, info.datatype) not in layers:
                continue
            for label in db.Texts(self.cell.begin_shapes_rec(index)).each():
                if label.string == text:
                    found.append(label)
        return found


def net_from(seed, layers, contacts):
    net = {name: db.Region() for name in layers}
    net["met1"] = seed
    grown = True
    while grown:
        grown = False
        for contact, lower, upper in JOINS:
            for near, far in ((lower, upper), (upper, lower)):
                joined = contacts[contact].overlapping(net[near])
                if joined.is_empty():
                    continue
                wider = layers[far].overlapping(net[far] + joined)
                if wider.count() > net[far].count():
                    net[far] = wider
                    grown = True
    return net


def ring_shape(region):
    polygons = list(region.each())
    if len(polygons) == 1 and polygons[0].holes() == 1:
        return None
    if not polygons:
        return "none found"
    holes = sum(polygon.holes() for polygon in polygons)
    return f"{len(polygons)} polygon(s) with {holes} hole(s)"


def area_um2(region, dbu):
    return region.area() * dbu * dbu


def check_label(cell, met1, text):
    labels = cell.labels(text, MET1_TEXT)
    if len(labels) != 1:
        return None, [f"{len(labels)} {text} labels on met1 text layers, expected exactly 1"]
    position = labels[0].position()
    for polygon in met1.each():
        if polygon.inside(position):
            return db.Region(polygon), []
    where = f"({position.x * cell.layout.dbu:g}, {position.y * cell.layout.dbu:g})"
    return None, [f"{text} label at {where} is not on met1"]


def check_ring_net(name, net, tap, contacts):
    findings = []
    for layer in (tap, "li", "met1"):
        problem = ring_shape(net[layer])
        if problem:
            findings.append(f"{name} {NAMES[layer]} is not one closed ring ({problem})")

    # STACKING
    for contact, lower, upper in (("licon", tap, "li"), ("mcon", "li", "met1")):
        overlap = net[lower] & net[upper]
        if overlap.is_empty():
            findings.append(f"{name} {NAMES[lower]} and {NAMES[upper]} do not overlap")
        elif contacts[contact].inside(overlap).is_empty():
            findings.append(f"no {contact} joins {name} {NAMES[lower]} to {NAMES[upper]}")
    return findings


def check(gds, cell_name):
    if not os.path.isfile(gds):
        return [f"no GDS file {gds}"]
    with open(gds, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            return [f"{gds} is not a GDS stream"]
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        return [f"cannot read {gds}: {error}"]
    if not layout.has_cell(cell_name):
        return [f"no cell {cell_name} in {gds}"]
    cell = Cell(layout, layout.cell(cell_name))
    dbu = layout.dbu

    # LAYERS
    tap = cell.region(TAP)
    nwell = cell.region(NWELL).merged()
    dnwell = cell.region(DNWELL).merged()
    layers = {
        "ptap": (tap & cell.region(PSDM)).merged(),
        "ntap": (tap & cell.region(NSDM)).merged(),
        "li": cell.region(LI).merged(),
        "met1": cell.region(MET1).merged(),
    }
    contacts = {"licon": cell.region(LICON), "mcon": cell.region(MCON)}
    findings = []

    # RING NET
    seed, problems = check_label(cell, layers["met1"], "RING")
    findings += problems
    ring_net = None
    if seed is not None:
        ring_net = net_from(seed, layers, contacts)
        findings += check_ring_net("RING", ring_net, "ptap", contacts)

    # WITHOUT DEEP N-WELL
    if dnwell.is_empty():
        extra = cell.labels("NWELL")
        if extra:
            findings.append(f"{len(extra)} NWELL label(s) in a cell without deep n-well")
        return findings

    # NWELL NET
    seed, problems = check_label(cell, layers["met1"], "NWELL")
    findings += problems
    well_net = None
    if seed is not None:
        well_net = net_from(seed, layers, contacts)
        findings += check_ring_net("NWELL", well_net, "ntap", contacts)
        outside = well_net["ntap"] - nwell
        if not outside.is_empty():
            findings.append(f"NWELL n+ tap is not wholly inside n-well ({area_um2(outside, dbu):g} um2 outside)")
        problem = ring_shape(nwell.interacting(well_net["ntap"]))
        if problem:
            findings.append(f"n-well ring under the NWELL n+ tap is not closed ({problem})")

    # DEEP N-WELL INSIDE THE P+ RING
    if ring_net is None:
        findings.append("deep n-well enclosure not checked, the RING net was not found")
    elif ring_shape(ring_net["ptap"]):
        findings.append("deep n-well enclosure not checked, the RING p+ tap is not one closed ring")
    else:
        outline = next(ring_net["ptap"].each())
        hole = db.Region(db.Polygon(list(outline.each_point_hull()))) - ring_net["ptap"]
        outside = dnwell - hole
        if not outside.is_empty():
            findings.append(f"deep n-well is not wholly inside the hole of the RING p+ tap ring ({area_um2(outside, dbu):g} um2 outside)")

    # SHORTS
    # Taps are compared as drawn, because a tap bridge without implant belongs to neither ptap nor ntap.
    if ring_net is not None and well_net is not None:
        drawn = {
            "tap": (tap.merged().interacting(ring_net["ptap"] + ring_net["ntap"]),
                    tap.merged().interacting(well_net["ptap"] + well_net["ntap"])),
            "li": (ring_net["li"], well_net["li"]),
            "met1": (ring_net["met1"], well_net["met1"]),
        }
        for layer, (ring_part, well_part) in drawn.items():
            if not ring_part.interacting(well_part).is_empty():
                findings.append(f"NWELL net {layer} touches or overlaps RING net {layer}")
    return findings


def main(argv):
    if len(argv) != 3:
        print("ring_cell ?: FAIL: usage: ring_cell.py GDS CELL")
        return 1
    gds, cell_name = argv[1], argv[2]
    try:
        findings = check(gds, cell_name)
    except Exception as error:
        findings = [f"check stopped: {type(error).__name__}: {error}"]
    if findings:
        for finding in findings:
            print(f"ring_cell {cell_name}: FAIL: " + " ".join(str(finding).split()))
        return 1
    print(f"ring_cell {cell_name}: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
