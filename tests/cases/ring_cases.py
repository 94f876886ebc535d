import random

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
MET1_LABEL = (68, 5)
LI_LABEL = (67, 5)

HALF = 10.0  # inner area 20 um x 20 um
WIDTH = 0.6  # p+ ring
CONTACT = 0.17
IMPLANT = 0.125  # implant past the tap on each side
CELL = "ring"


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self):
        self.shapes = {}
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        region = self.shapes.setdefault(layer, db.Region())
        region.insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def cut(self, layer, x1, y1, x2, y2):
        self.shapes[layer] = self.shapes.get(layer, db.Region()) - db.Region(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def frame(self, layer, half, width):
        outer = half + width
        self.box(layer, -outer, half, outer, outer)
        self.box(layer, -outer, -outer, outer, -half)
        self.box(layer, -outer, -half, -half, half)
        self.box(layer, half, -half, outer, half)

    def contacts(self, layer, half):
        outer = half + CONTACT
        pitch = 2 * CONTACT
        x = -outer
        while x + CONTACT <= outer + 1e-9:
            self.box(layer, x, -outer, x + CONTACT, -half)
            self.box(layer, x, half, x + CONTACT, outer)
            x += pitch
        y = -half + CONTACT
        while y + CONTACT <= half - CONTACT + 1e-9:
            self.box(layer, -outer, y, -half, y + CONTACT)
            self.box(layer, half, y, outer, y + CONTACT)
            y += pitch

    def tap_ring(self, implant, half, width):
        for layer in (TAP, LI, MET1):
            self.frame(layer, half, width)
        self.frame(implant, half - IMPLANT, width + 2 * IMPLANT)
        centre = half + (width - CONTACT) / 2
        self.contacts(LICON, centre)
        self.contacts(MCON, centre)

    def label(self, text, x, y, layer=MET1_LABEL):
        self.labels.append((text, x, y, layer))

    def write(self, path, name=CELL):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for (layer, datatype), region in self.shapes.items():
            cell.shapes(layout.layer(layer, datatype)).insert(region)
        for text, x, y, (layer, datatype) in self.labels:
            cell.shapes(layout.layer(layer, datatype)).insert(db.Text(text, nm(x), nm(y)))
        layout.write(path)


# GOOD RINGS
def ring(deep=True, dnwell_reach=1.03, p_ring=None):
    drawing = Drawing()
    p_half = HALF
    if deep:
        drawing.box(DNWELL, -HALF - dnwell_reach, -HALF - dnwell_reach, HALF + dnwell_reach, HALF + dnwell_reach)
        drawing.frame(NWELL, HALF, 1.43)
        drawing.tap_ring(NSDM, HALF + 0.23, 0.6)
        drawing.label("NWELL", 0, -HALF - 0.53)
        p_half = HALF + 1.93
    if p_ring is not None:
        p_half = p_ring
    drawing.tap_ring(PSDM, p_half, WIDTH)
    drawing.label("RING", 0, -p_half - WIDTH / 2)
    return drawing


def without_label(drawing, text):
    drawing.labels = [label for label in drawing.labels if label[0] != text]
    return drawing


# VARIANTS
P_OUTER = HALF + 1.93 + WIDTH  # outer edge of the p+ ring with deep n-well


def open_p_layer(layer):
    drawing = ring()
    drawing.cut(layer, HALF + 1.8, -0.25, HALF + 2.7, 0.25)
    return drawing


def open_n_layer(layer):
    drawing = ring()
    drawing.cut(layer, HALF - 0.1, -0.25, HALF + 1.5, 0.25)
    return drawing


def no_p_contacts(layer):
    drawing = ring()
    inside = db.Region(db.Box(nm(-HALF - 1), nm(-HALF - 1), nm(HALF + 1), nm(HALF + 1)))
    drawing.shapes[layer] = drawing.shapes[layer] & inside
    return drawing


def cut_without_deep(layer):
    drawing = ring(deep=False)
    drawing.cut(layer, HALF - 0.1, -0.25, HALF + 0.7, 0.25)
    return drawing


def bridge(layer):
    drawing = ring()
    drawing.box(layer, HALF + 0.5, 0, HALF + 2.2, 1)
    return drawing


def extra_label(drawing, text, x, y, layer=MET1_LABEL):
    drawing.label(text, x, y, layer)
    return drawing


def moved_label(text, x, y, layer=MET1_LABEL):
    drawing = without_label(ring(), text)
    drawing.label(text, x, y, layer)
    return drawing


def narrow_nwell(inner):
    drawing = ring()
    drawing.shapes[NWELL] = db.Region()
    drawing.frame(NWELL, inner, HALF + 1.43 - inner)
    return drawing


def garbled(path):
    noise = random.Random(130)
    with open(path, "wb") as stream:
        stream.write(bytes(noise.randrange(256) for _ in range(4096)))


def truncated(path):
    ring().write(path)
    with open(path, "rb") as stream:
        data = stream.read()
    with open(path, "wb") as stream:
        stream.write(data[: len(data) // 2])


# CASES
def drawn(build, *args, **options):
    return lambda path: build(*args, **options).write(path)


def missing(path):
    pass


# Each case is (name, writer of the GDS file, cell name, expected pass, text expected in a finding)
def cases():
    top = -P_OUTER + 0.3
    return [
        ("good_deep_nwell", drawn(ring), CELL, True, None),
        ("good_without_deep_nwell", drawn(ring, deep=False), CELL, True, None),
        ("ring_label_on_met1_drawing_layer", drawn(moved_label, "RING", 0, top, (68, 20)), CELL, True, None),
        ("ring_label_on_met1_pin_layer", drawn(moved_label, "RING", 0, top, (68, 16)), CELL, True, None),
        ("ring_label_on_met1_edge", drawn(moved_label, "RING", 0, -P_OUTER), CELL, True, None),
        ("ring_label_1nm_off_met1", drawn(moved_label, "RING", 0, -P_OUTER - 0.001), CELL, False, "RING label at"),
        ("ring_label_on_li_only", drawn(moved_label, "RING", 0, top, LI_LABEL), CELL, False, "0 RING labels"),
        ("open_p_met1", drawn(open_p_layer, MET1), CELL, False, "RING met1 is not one closed ring"),
        ("open_p_li", drawn(open_p_layer, LI), CELL, False, "RING li is not one closed ring"),
        ("open_p_tap", drawn(open_p_layer, TAP), CELL, False, "RING p+ tap is not one closed ring"),
        ("open_p_tap_without_deep_nwell", drawn(cut_without_deep, TAP), CELL, False, "RING p+ tap is not one closed ring"),
        ("open_n_met1", drawn(open_n_layer, MET1), CELL, False, "NWELL met1 is not one closed ring"),
        ("open_n_tap", drawn(open_n_layer, TAP), CELL, False, "NWELL n+ tap is not one closed ring"),
        ("open_nwell", drawn(open_n_layer, NWELL), CELL, False, "n-well ring under the NWELL n+ tap is not closed"),
        ("n_tap_0p01_past_nwell", drawn(narrow_nwell, HALF + 0.24), CELL, False, "not wholly inside n-well"),
        ("no_p_licon", drawn(no_p_contacts, LICON), CELL, False, "RING p+ tap is not one closed ring (none found)"),
        ("no_p_mcon", drawn(no_p_contacts, MCON), CELL, False, "RING li is not one closed ring (none found)"),
        ("no_ring_label", drawn(lambda: without_label(ring(), "RING")), CELL, False, "0 RING labels"),
        ("two_ring_labels", drawn(lambda: extra_label(ring(), "RING", 0, P_OUTER - 0.3)), CELL, False, "2 RING labels"),
        ("no_nwell_label", drawn(lambda: without_label(ring(), "NWELL")), CELL, False, "0 NWELL labels"),
        ("two_nwell_labels", drawn(lambda: extra_label(ring(), "NWELL", 0, HALF + 0.53)), CELL, False, "2 NWELL labels"),
        ("nwell_label_without_deep_nwell", drawn(lambda: extra_label(ring(deep=False), "NWELL", 0, HALF + 0.3)), CELL, False,
         "without deep n-well"),
        ("met1_short", drawn(bridge, MET1), CELL, False, "NWELL net met1 touches or overlaps RING net met1"),
        ("li_short", drawn(bridge, LI), CELL, False, "NWELL net li touches or overlaps RING net li"),
        ("tap_short_without_implant", drawn(bridge, TAP), CELL, False, "NWELL net tap touches or overlaps RING net tap"),
        ("p_ring_inside_deep_nwell", drawn(ring, p_ring=HALF - 1.5), CELL, False, "deep n-well is not wholly inside"),
        ("deep_nwell_0p01_past_hole", drawn(ring, dnwell_reach=1.94), CELL, False, "deep n-well is not wholly inside"),
        ("deep_nwell_0p01_inside_hole", drawn(ring, dnwell_reach=1.92), CELL, True, None),
        ("missing_gds", missing, CELL, False, "no GDS file"),
        ("garbled_gds", garbled, CELL, False, "not a GDS stream"),
        ("truncated_gds", truncated, CELL, False, "cannot read"),
        ("missing_cell", drawn(ring), "no_such_cell", False, "no cell no_such_cell"),
    ]
