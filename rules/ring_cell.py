#!/usr/bin/env python3
import sys

import klayout.db as db

from guard_ring import (DNWELL, LI, LICON, MCON, MET1, NSDM, NWELL, PSDM, TAP, area_um2, deep_nwell_outside,
                        find_label, hole_of, join, read_cell, ring_shape, run)

# Contacts that join one conducting layer to the next, as (contact, lower, upper)
JOINS = [("licon", "ptap", "li"), ("licon", "ntap", "li"), ("mcon", "li", "met1")]
NAMES = {"ptap": "p+ tap", "ntap": "n+ tap", "li": "li", "met1": "met1"}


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


def check_ring_net(cell, name, net, tap):
    findings = []
    for layer in (tap, "li", "met1"):
        problem = ring_shape(net[layer])
        if problem:
            findings.append(f"{name} {NAMES[layer]} is not one closed ring ({problem})")

    # STACKING
    for contact, lower, upper in (("licon", tap, "li"), ("mcon", "li", "met1")):
        _, problem = join(cell, name, contact, NAMES[lower], NAMES[upper], net[lower], net[upper])
        if problem:
            findings.append(problem)
    return findings


def check(gds, cell_name):
    cell = read_cell(gds, cell_name)
    dbu = cell.layout.dbu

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
    _, seed, problems = find_label(cell, layers["met1"], "RING")
    findings += problems
    ring_net = None
    if seed is not None:
        ring_net = net_from(seed, layers, contacts)
        findings += check_ring_net(cell, "RING", ring_net, "ptap")

    # WITHOUT DEEP N-WELL
    if dnwell.is_empty():
        extra = cell.labels("NWELL")
        if extra:
            findings.append(f"{len(extra)} NWELL label(s) in a cell without deep n-well")
        return findings

    # NWELL NET
    _, seed, problems = find_label(cell, layers["met1"], "NWELL")
    findings += problems
    well_net = None
    if seed is not None:
        well_net = net_from(seed, layers, contacts)
        findings += check_ring_net(cell, "NWELL", well_net, "ntap")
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
        problem = deep_nwell_outside(dnwell, hole_of(ring_net["ptap"]), dbu)
        if problem:
            findings.append(problem)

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


if __name__ == "__main__":
    sys.exit(run("ring_cell", "ring_cell.py GDS CELL", check, sys.argv))
