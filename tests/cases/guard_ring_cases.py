import os
import subprocess

import klayout.db as db

from ring_cases import (CONTACT, DNWELL, HALF, LI, LI_LABEL, LICON, MCON, MET1, MET1_LABEL, NWELL, PSDM, TAP, WIDTH,
                        garbled, nm, no_p_contacts, ring, without_label)

DIFF = (65, 20)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
DIFF_RESISTOR = (65, 13)
DIODE = (81, 23)
MIM = (89, 44)
MIM2 = (97, 44)

CELL = "block"
HOLE = HALF + 1.93  # inner edge of the p+ ring
P_OUTER = HOLE + WIDTH
LABEL_Y = -HOLE - WIDTH / 2
KIT_BLOCK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "kit_device_block.tcl")
MAGIC_TIMEOUT = 120  # seconds for one Magic run


# DEVICES
def gate(drawing, x1, y1, x2, y2):
    drawing.box(DIFF, x1, y1, x2, y2)
    middle = (x1 + x2) / 2
    drawing.box(POLY, middle - 0.2, y1 - 0.5, middle + 0.2, y2 + 0.5)


def poly_resistor(drawing, x1, y1, x2, y2):
    drawing.box(POLY, x1, y1 - 2, x2, y2 + 2)
    drawing.box(POLY_RESISTOR, x1 - 0.1, y1, x2 + 0.1, y2)


def diffusion_resistor(drawing, x1, y1, x2, y2):
    drawing.box(DIFF, x1, y1 - 1, x2, y2 + 1)
    drawing.box(DIFF_RESISTOR, x1 - 0.1, y1, x2 + 0.1, y2)


def diode(drawing, x1, y1, x2, y2):
    drawing.box(DIFF, x1, y1, x2, y2)
    drawing.box(DIODE, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def capacitor(layer):
    return lambda drawing, x1, y1, x2, y2: drawing.box(layer, x1, y1, x2, y2)


KINDS = {
    "gate": gate,
    "poly resistor": poly_resistor,
    "diffusion resistor": diffusion_resistor,
    "diode": diode,
    "capm": capacitor(MIM),
    "capm2": capacitor(MIM2),
}


# BLOCKS
def block(devices=True, **options):
    drawing = ring(**options)
    if devices:
        gate(drawing, -7, -2, -5, 2)
        gate(drawing, -1, -2, 1, 2)
        poly_resistor(drawing, 6, -4, 6.5, 4)
    return drawing


def with_device(kind, x1, y1, x2, y2, **options):
    drawing = block(**options)
    KINDS[kind](drawing, x1, y1, x2, y2)
    return drawing


# A device in a deep n-well that reaches past the ring
def astray(kind):
    return with_device(kind, HOLE + 0.9, -0.5, HOLE + 1.7, 0.5, dnwell_reach=4.0)


def gate_to(right):
    drawing = block()
    drawing.box(DIFF, HALF + 0.5, -1, right, 1)
    drawing.box(POLY, HALF + 0.5, -0.2, right, 0.2)
    return drawing


def without(layer):
    drawing = block()
    drawing.shapes.pop(layer)
    return drawing


def deep_nwell_text_only():
    drawing = without(DNWELL)
    drawing.label("DNW", 0, 0, DNWELL)
    return drawing


def cut_ring(layer, width):
    drawing = block()
    drawing.cut(layer, HOLE - 0.2, -width / 2, P_OUTER + 0.2, width / 2)
    return drawing


def deep_nwell_corner_out():
    drawing = block()
    drawing.box(DNWELL, HALF, HALF, P_OUTER + 0.5, P_OUTER + 0.5)
    return drawing


def nwell_to(outer):
    drawing = block()
    drawing.shapes[NWELL] = db.Region()
    drawing.frame(NWELL, HALF, outer - HALF)
    return drawing


def moved_label(x, y, layer=MET1_LABEL):
    drawing = without_label(block(), "RING")
    drawing.label("RING", x, y, layer)
    return drawing


def label_on_strap():
    drawing = moved_label(0, 6.5)
    drawing.box(MET1, -8, 6, 8, 7)
    return drawing


def label_past_tap(offset):
    drawing = moved_label(0, -P_OUTER - offset)
    drawing.box(MET1, -2, -P_OUTER - 0.5, 2, -P_OUTER)
    return drawing


def second_label():
    drawing = block()
    drawing.label("RING", 0, -LABEL_Y)
    return drawing


# The RING label on a closed p+ ring of its own around the middle gate
def device_ring_labelled():
    drawing = without_label(block(), "RING")
    drawing.tap_ring(PSDM, 3, WIDTH)
    drawing.label("RING", 0, -3 - WIDTH / 2)
    return drawing


def contacts_removed(layer):
    drawing = block()
    drawing.shapes[layer] = no_p_contacts(layer).shapes[layer]
    return drawing


def open_layer(layer):
    drawing = block()
    drawing.cut(layer, HOLE - 0.2, -0.25, P_OUTER + 0.2, 0.25)
    return drawing


# The block ring in a cell of its own, placed away from the origin
def write_in_subcell(path, offset=(40.0, 25.0)):
    ring_part = ring()
    devices = block()
    for layer in ring_part.shapes:
        devices.shapes[layer] = devices.shapes[layer] - ring_part.shapes[layer]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    child = layout.create_cell("block_ring")
    for (layer, datatype), region in ring_part.shapes.items():
        child.shapes(layout.layer(layer, datatype)).insert(region)
    for text, x, y, (layer, datatype) in ring_part.labels:
        child.shapes(layout.layer(layer, datatype)).insert(db.Text(text, nm(x), nm(y)))
    shift = db.Trans(nm(offset[0]), nm(offset[1]))
    for (layer, datatype), region in devices.shapes.items():
        top.shapes(layout.layer(layer, datatype)).insert(region.moved(shift.disp))
    top.insert(db.CellInstArray(child.cell_index(), shift))
    layout.write(path)


def truncated(path):
    block().write(path, CELL)
    with open(path, "rb") as stream:
        data = stream.read()
    with open(path, "wb") as stream:
        stream.write(data[: len(data) // 2])


# MAGIC
def kit_block(variant):
    def write(path):
        kit_root = os.environ.get("PDK_ROOT", "")
        if not kit_root:
            raise RuntimeError("PDK_ROOT is not set")
        startup = os.path.join(kit_root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
        if not os.path.isfile(startup):
            raise RuntimeError(f"{startup} is missing")
        environment = dict(os.environ)
        # Magic crashes at start-up when HOME is unset
        environment.setdefault("HOME", "")
        command = ["magic", "-dnull", "-noconsole", "-rcfile", startup, KIT_BLOCK, variant, path]
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=MAGIC_TIMEOUT, env=environment)
        if result.returncode != 0 or not os.path.isfile(path):
            said = " ".join((result.stdout + result.stderr).split()[-30:])
            raise RuntimeError(f"Magic exited with {result.returncode} and wrote no GDS: {said}")
    return write


# CASES
def drawn(build, *args, **options):
    return lambda path: build(*args, **options).write(path, CELL)


def missing(path):
    pass


# Each case is (name, writer of the GDS file, cell name, expected pass, text expected in a finding)
def cases():
    astray_text = "touching the deep n-well are not wholly inside the hole"
    return [
        # GOOD BLOCKS
        ("good_block", drawn(block), CELL, True, None),
        ("good_block_ring_in_subcell", write_in_subcell, CELL, True, None),
        ("kit_devices_with_block_ring", kit_block("ringed"), CELL, True, None),
        ("ring_label_on_met1_drawing_layer", drawn(moved_label, 0, LABEL_Y, (68, 20)), CELL, True, None),
        ("ring_label_on_met1_pin_layer", drawn(moved_label, 0, LABEL_Y, (68, 16)), CELL, True, None),
        ("ring_li_open", drawn(open_layer, LI), CELL, True, None),
        ("ring_met1_open", drawn(open_layer, MET1), CELL, True, None),
        ("gate_outside_ring_clear_of_deep_nwell", drawn(with_device, "gate", P_OUTER + 1, -1, P_OUTER + 2, 1), CELL,
         True, None),

        # RINGS AROUND SINGLE DEVICES
        ("kit_devices_without_block_ring", kit_block("bare"), CELL, False, "0 RING labels"),
        ("ring_label_on_single_device_ring", drawn(device_ring_labelled), CELL, False,
         "deep n-well is not wholly inside the hole"),

        # RING SHAPE
        ("ring_tap_gap_one_contact", drawn(cut_ring, TAP, CONTACT), CELL, False, "RING p+ tap is not one closed ring"),
        ("ring_tap_gap_one_grid_step", drawn(cut_ring, TAP, 0.005), CELL, False, "RING p+ tap is not one closed ring"),
        ("ring_implant_gap_one_contact", drawn(cut_ring, PSDM, CONTACT), CELL, False,
         "RING p+ tap is not one closed ring"),
        ("no_ring_licon", drawn(contacts_removed, LICON), CELL, False, "no licon joins RING p+ tap to li"),
        ("no_ring_mcon", drawn(contacts_removed, MCON), CELL, False, "no mcon joins RING li to met1"),
        ("ring_over_nwell_by_0p01", drawn(nwell_to, HOLE + 0.01), CELL, False, "RING p+ tap overlaps n-well"),
        ("ring_0p01_clear_of_nwell", drawn(nwell_to, HOLE - 0.01), CELL, True, None),

        # DEEP N-WELL
        ("deep_nwell_corner_outside", drawn(deep_nwell_corner_out), CELL, False,
         "deep n-well is not wholly inside the hole"),
        ("deep_nwell_0p01_past_hole", drawn(block, dnwell_reach=1.94), CELL, False,
         "deep n-well is not wholly inside the hole"),
        ("deep_nwell_0p01_inside_hole", drawn(block, dnwell_reach=1.92), CELL, True, None),
        ("ring_inside_deep_nwell", drawn(block, p_ring=HALF - 1.5), CELL, False, "RING p+ tap overlaps deep n-well"),

        # DEVICES
        ("gate_in_deep_nwell_outside_hole", drawn(astray, "gate"), CELL, False, "1 gate(s) " + astray_text),
        ("poly_resistor_outside_hole", drawn(astray, "poly resistor"), CELL, False, "1 poly resistor(s) " + astray_text),
        ("diffusion_resistor_outside_hole", drawn(astray, "diffusion resistor"), CELL, False,
         "1 diffusion resistor(s) " + astray_text),
        ("diode_outside_hole", drawn(astray, "diode"), CELL, False, "1 diode(s) " + astray_text),
        ("mim_capacitor_outside_hole", drawn(astray, "capm"), CELL, False, "1 MIM capacitor(s) " + astray_text),
        ("mim2_capacitor_outside_hole", drawn(astray, "capm2"), CELL, False, "1 MIM capacitor(s) " + astray_text),
        ("gate_0p01_past_hole", drawn(gate_to, HOLE + 0.01), CELL, False, "1 gate(s) " + astray_text),
        ("gate_0p01_inside_hole", drawn(gate_to, HOLE - 0.01), CELL, True, None),
        ("no_devices", drawn(block, devices=False), CELL, False, "no device touches the deep n-well"),

        # RING LABEL
        ("no_ring_label", drawn(lambda: without_label(block(), "RING")), CELL, False, "0 RING labels"),
        ("two_ring_labels", drawn(second_label), CELL, False, "2 RING labels"),
        ("ring_label_on_li_only", drawn(moved_label, 0, LABEL_Y, LI_LABEL), CELL, False, "0 RING labels"),
        ("ring_label_on_met1_strap", drawn(label_on_strap), CELL, False, "RING label at (0, 6.5) is not over p+ tap"),
        ("ring_label_on_nwell_ring", drawn(moved_label, 0, -HALF - 0.53), CELL, False,
         "RING label at (0, -10.53) is not over p+ tap"),
        ("ring_label_on_ring_edge", drawn(moved_label, 0, -P_OUTER), CELL, True, None),
        ("ring_label_1nm_off_ring", drawn(moved_label, 0, -P_OUTER - 0.001), CELL, False, "is not on met1"),
        ("ring_label_on_met1_0p01_past_tap", drawn(label_past_tap, 0.01), CELL, False, "is not over p+ tap"),

        # INPUTS
        ("missing_gds", missing, CELL, False, "no GDS file"),
        ("garbled_gds", garbled, CELL, False, "not a GDS stream"),
        ("truncated_gds", truncated, CELL, False, "cannot read"),
        ("missing_cell", drawn(block), "no_such_cell", False, "no cell no_such_cell"),
        ("missing_deep_nwell", drawn(without, DNWELL), CELL, False, "no deep n-well (64/18) in cell block"),
        ("deep_nwell_layer_with_text_only", drawn(deep_nwell_text_only), CELL, False, "no deep n-well (64/18)"),
        ("missing_p_implant", drawn(without, PSDM), CELL, False, "no p+ tap (65/44 under 94/20) in cell block"),
        ("missing_tap", drawn(without, TAP), CELL, False, "no p+ tap (65/44 under 94/20) in cell block"),
        ("missing_licon", drawn(without, LICON), CELL, False, "no licon (66/44) in cell block"),
        ("missing_li", drawn(without, LI), CELL, False, "no li (67/20) in cell block"),
        ("missing_mcon", drawn(without, MCON), CELL, False, "no mcon (67/44) in cell block"),
        ("missing_met1", drawn(without, MET1), CELL, False, "no met1 (68/20) in cell block"),
    ]
