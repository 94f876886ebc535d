#!/usr/bin/env python3
import os
import sys

import klayout.db as db

DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_TEXT = [(68, 5), (68, 16), (68, 20)]
CONTACTS = {"licon": LICON, "mcon": MCON}

# Device markers
POLY_RESISTOR = (66, 13)
DIFF_RESISTOR = (65, 13)
DIODE = (81, 23)
MIM = [(89, 44), (97, 44)]

GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record, length 6


class Refused(Exception):
    pass


class Cell:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def region(self, layer, near=None):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        if near is None:
            return db.Region(self.cell.begin_shapes_rec(index))
        return db.Region(db.RecursiveShapeIterator(self.layout, self.cell, index, near, False))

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

    def where(self, point):
        return f"({point.x * self.layout.dbu:g}, {point.y * self.layout.dbu:g})"


# READING
def read_cell(gds, cell_name):
    if not os.path.isfile(gds):
        raise Refused(f"no GDS file {gds}")
    with open(gds, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise Refused(f"{gds} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise Refused(f"cannot read {gds}: {error}")
    if not layout.has_cell(cell_name):
        raise Refused(f"no cell {cell_name} in {gds}")
    return Cell(layout, layout.cell(cell_name))


# SHARED RING CHECKS
def area_um2(region, dbu):
    return region.area() * dbu * dbu


def ring_shape(region):
    polygons = list(region.each())
    if len(polygons) == 1 and polygons[0].holes() == 1:
        return None
    if not polygons:
        return "none found"
    holes = sum(polygon.holes() for polygon in polygons)
    return f"{len(polygons)} polygon(s) with {holes} hole(s)"


# The label's position and the met1 polygon under it, with the problems found
def find_label(cell, met1, text):
    labels = cell.labels(text, MET1_TEXT)
    if len(labels) != 1:
        return None, None, [f"{len(labels)} {text} labels on met1 text layers, expected exactly 1"]
    position = labels[0].position()
    for polygon in met1.each():
        if polygon.inside(position):
            return position, db.Region(polygon), []
    return position, None, [f"{text} label at {cell.where(position)} is not on met1"]


# The upper shapes joined to the lower ones by a contact inside both, or a problem
def join(cell, name, contact, lower_name, upper_name, lower, upper):
    overlap = lower & upper
    if overlap.is_empty():
        return None, f"{name} {lower_name} and {upper_name} do not overlap"
    # Only the contacts near the overlap are read, because a boolean of the ring
    # against every contact of the ladder takes seconds.
    joining = cell.region(CONTACTS[contact], near=overlap).inside(overlap)
    if joining.is_empty():
        return None, f"no {contact} joins {name} {lower_name} to {upper_name}"
    return upper.interacting(joining), None


def hole_of(ring):
    outline = next(ring.each())
    return db.Region(db.Polygon(list(outline.each_point_hull()))) - ring


def deep_nwell_outside(dnwell, hole, dbu):
    outside = dnwell - hole
    if outside.is_empty():
        return None
    return f"deep n-well is not wholly inside the hole of the RING p+ tap ring ({area_um2(outside, dbu):g} um2 outside)"


# BLOCK CHECK
def devices(cell):
    poly = cell.region(POLY)
    diff = cell.region(DIFF)
    mim = db.Region()
    for layer in MIM:
        mim += cell.region(layer)
    return [
        ("gate", poly & diff),
        ("poly resistor", poly & cell.region(POLY_RESISTOR)),
        ("diffusion resistor", diff & cell.region(DIFF_RESISTOR)),
        ("diode", diff & cell.region(DIODE)),
        ("MIM capacitor", mim),
    ]


def check(gds, cell_name):
    cell = read_cell(gds, cell_name)
    dbu = cell.layout.dbu

    # LAYERS
    dnwell = cell.region(DNWELL).merged()
    ptap = (cell.region(TAP) & cell.region(PSDM)).merged()
    li = cell.region(LI).merged()
    met1 = cell.region(MET1).merged()
    needed = {
        "deep n-well (64/18)": dnwell,
        "p+ tap (65/44 under 94/20)": ptap,
        "licon (66/44)": cell.region(LICON),
        "li (67/20)": li,
        "mcon (67/44)": cell.region(MCON),
        "met1 (68/20)": met1,
    }
    missing = [f"no {name} in cell {cell_name}" for name, region in needed.items() if region.is_empty()]
    if missing:
        return missing
    findings = []

    # RING UNDER THE LABEL
    # Only the tap under the label must be closed. Its li and met1 may join
    # supply straps and the other taps of the substrate net, so they are
    # checked for the contacts that join them to the tap and not for a ring.
    position, seed, problems = find_label(cell, met1, "RING")
    findings += problems
    ring = None
    if position is not None:
        under = [polygon for polygon in ptap.each() if polygon.inside(position)]
        if not under:
            findings.append(f"RING label at {cell.where(position)} is not over p+ tap")
        else:
            ring = db.Region(under[0])
            problem = ring_shape(ring)
            if problem:
                findings.append(f"RING p+ tap is not one closed ring ({problem})")
                ring = None

    # CONTACTS
    if ring is not None and seed is not None:
        joined_li, problem = join(cell, "RING", "licon", "p+ tap", "li", ring, li)
        if problem is None:
            _, problem = join(cell, "RING", "mcon", "li", "met1", joined_li, seed)
        if problem:
            findings.append(problem)

    # SUBSTRATE
    if ring is not None:
        for name, layer in (("n-well", NWELL), ("deep n-well", DNWELL)):
            overlap = ring & cell.region(layer)
            if not overlap.is_empty():
                findings.append(f"RING p+ tap overlaps {name} ({area_um2(overlap, dbu):g} um2), it must lie on the substrate")

    if ring is None:
        findings.append("deep n-well and devices not checked, the RING p+ tap ring was not found")
        return findings

    # DEEP N-WELL AND DEVICES INSIDE THE HOLE
    hole = hole_of(ring)
    problem = deep_nwell_outside(dnwell, hole, dbu)
    if problem:
        findings.append(problem)
    count = 0
    for kind, shapes in devices(cell):
        touching = shapes.merged().interacting(dnwell)
        count += touching.count()
        astray = touching.interacting(touching - hole)
        if not astray.is_empty():
            first = next(astray.each()).bbox().center()
            findings.append(f"{astray.count()} {kind}(s) touching the deep n-well are not wholly inside the hole "
                            f"of the RING p+ tap ring, one at {cell.where(first)}")
    if count == 0:
        findings.append("no device touches the deep n-well")
    return findings


# REPORT
def run(rule, usage, check, argv):
    if len(argv) != 3:
        print(f"{rule} ?: FAIL: usage: {usage}")
        return 1
    gds, cell_name = argv[1], argv[2]
    try:
        findings = check(gds, cell_name)
    except Refused as refusal:
        findings = [str(refusal)]
    except Exception as error:
        findings = [f"check stopped: {type(error).__name__}: {error}"]
    if findings:
        for finding in findings:
            print(f"{rule} {cell_name}: FAIL: " + " ".join(str(finding).split()))
        return 1
    print(f"{rule} {cell_name}: pass")
    return 0


if __name__ == "__main__":
    sys.exit(run("guard_ring", "guard_ring.py GDS CELL", check, sys.argv))
