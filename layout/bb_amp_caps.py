import klayout.db as db

from mixer_core import Canvas, snap

# MIM RULES
ENCLOSURE = 0.20  # met3 plate around capm
TOP_INSET = 0.195  # met4 top plate inside capm
UNIT_GAP = 1.20  # capm to capm on one plate
PLATE_GAP = 1.20  # plate to plate (capm.2b)
CUT_START = 0.30
CUT_PITCH3 = 0.40
WIRE_GAP = 3.00  # between plates, for a met3 wire and the met4 above it
PLATE_Y = 4.00
STRIP = 0.60
BRIDGE = 2.00

# GROUPS
# a side, left to right; the b side is their mirror image.
# plate net, unit side, rows of top nets from the bottom, with None for an empty slot
CIN = 21.4
C_IN_ROWS = [
    ["inp", "fbp", "inp", "inp15"],
    ["inp", "inp", "inp", "inp"],
    ["inp", "inp", "inp", "inp"],
    ["inp", "inp", "inp", "inp"],
]
C_AB = 22.2
C_CMC = 24.4
C_CC = 10.8
C_CM = 6.9
C_S = 5.0
C_IN15 = 10.0

B_SIDE = {
    "inp": "inn", "fbp": "fbn", "ga": "gb", "d1": "d2", "pgn": "pgp", "gdn": "gdp",
    "za": "zb", "outn": "outp",
}


class Side:
    # a Canvas that draws the a side at x or the b side at width - x
    def __init__(self, canvas, width, mirror):
        self.c = canvas
        self.width = width
        self.mirror = mirror

    def x(self, v):
        return self.width - v if self.mirror else v

    def net(self, name):
        return B_SIDE.get(name, name) if self.mirror else name

    def box(self, layer, x0, y0, x1, y1):
        self.c.box(layer, self.x(x0), y0, self.x(x1), y1)

    def via2(self, x, y):
        self.c.via2(self.x(x), y)

    def via3(self, x, y):
        self.c.via3(self.x(x), y)


def unit(s, x0, y0, side):
    # capm, met4 top and the via3 array; returns the met4 top box
    s.box("capm", x0, y0, x0 + side, y0 + side)
    t = (x0 + TOP_INSET, y0 + TOP_INSET, x0 + side - TOP_INSET, y0 + side - TOP_INSET)
    s.box("met4", *t)
    count = int((side - 2 * CUT_START - 0.2) / CUT_PITCH3 + 1e-6) + 1
    span = (count - 1) * CUT_PITCH3 + 0.2
    start = (side - span) / 2
    for i in range(count):
        for j in range(count):
            cx = x0 + start + i * CUT_PITCH3
            cy = y0 + start + j * CUT_PITCH3
            s.box("via3", cx, cy, cx + 0.2, cy + 0.2)
    return t


def plate(s, x0, y0, cols, rows, side, pitch=None):
    # met3 plate for a grid of unit slots; returns the slot origins [row][col] and the plate box
    pitch = pitch or side + UNIT_GAP
    x1 = x0 + 2 * ENCLOSURE + (cols - 1) * pitch + side
    y1 = y0 + 2 * ENCLOSURE + (rows - 1) * pitch + side
    s.box("met3", x0, y0, x1, y1)
    slots = [[(x0 + ENCLOSURE + c * pitch, y0 + ENCLOSURE + r * pitch) for c in range(cols)] for r in range(rows)]
    return slots, (x0, y0, x1, y1)


def bridge(s, a, b):
    # met4 between two top plates in one row or one column
    if abs(a[1] - b[1]) < 1e-6:
        yc = (a[1] + a[3]) / 2
        s.box("met4", min(a[2], b[2]), yc - BRIDGE / 2, max(a[0], b[0]), yc + BRIDGE / 2)
    else:
        xc = (a[0] + a[2]) / 2
        s.box("met4", xc - BRIDGE / 2, min(a[3], b[3]), xc + BRIDGE / 2, max(a[1], b[1]))


class Ports:
    def __init__(self):
        self.items = []

    def pad(self, s, net, x):
        s.box("met2", x - 0.3, 0.0, x + 0.3, 0.6)
        s.via2(x, 0.3)
        self.items.append((s.net(net), snap(s.x(x)), 0.3, 0.6))

    def strip(self, s, net, x, y_top):
        # bottom plate down to its pad
        self.pad(s, net, x)
        s.box("met3", x - STRIP / 2, 0.0, x + STRIP / 2, y_top)

    def top(self, s, net, x, path):
        # top plate down on met4 to an island with via3 and via2; path is a list of met4 boxes
        self.pad(s, net, x)
        s.box("met3", x - 0.3, 0.0, x + 0.3, 1.5)
        s.via3(x, 1.2)
        s.box("met4", x - 0.3, 1.0, x + 0.3, 1.6)
        for b in path:
            s.box("met4", *b)


def draw_side(s, ports):
    x = 0.0
    # C_IN AND C_F
    pitch = CIN + UNIT_GAP
    slots, g1 = plate(s, x, PLATE_Y, 4, 4, CIN)
    tops = {}
    for r, row in enumerate(C_IN_ROWS):
        for c, net in enumerate(row):
            x0, y0 = slots[r][c]
            if net == "inp15":
                off = (CIN - C_IN15) / 2
                tops[r, c] = unit(s, x0 + off, y0 + off, C_IN15)
            else:
                tops[r, c] = unit(s, x0, y0, CIN)
    for r in range(1, 4):
        for c in range(3):
            bridge(s, tops[r, c], tops[r, c + 1])
    for c in (0, 2, 3):
        bridge(s, tops[0, c], tops[1, c])
    for r in range(1, 3):
        for c in (0, 3):
            bridge(s, tops[r, c], tops[r + 1, c])
    xc = lambda t: (t[0] + t[2]) / 2
    ports.top(s, "inp", xc(tops[0, 0]), [(xc(tops[0, 0]) - 0.3, 1.0, xc(tops[0, 0]) + 0.3, tops[0, 0][1] + 0.5)])
    ports.top(s, "fbp", xc(tops[0, 1]), [(xc(tops[0, 1]) - 0.3, 1.0, xc(tops[0, 1]) + 0.3, tops[0, 1][1] + 0.5)])
    ports.strip(s, "ga", xc(tops[0, 2]), PLATE_Y + 0.5)
    x = g1[2] + WIRE_GAP

    # C_AB AND C_CMC ABOVE IT
    gap_x = g1[2] + WIRE_GAP / 2
    slots, g2 = plate(s, x, PLATE_Y, 1, 3, C_AB)
    ab = [unit(s, *slots[r][0], C_AB) for r in range(3)]
    for r in range(2):
        bridge(s, ab[r], ab[r + 1])
    slots, g2v = plate(s, x, g2[3] + PLATE_GAP, 1, 1, C_CMC)
    cmc = unit(s, *slots[0][0], C_CMC)
    # vss and cmz down the gap left of the column, the met4 over the met3
    s.box("met3", gap_x - 0.2, 0.0, gap_x + 0.2, g2v[1] + 1.0)
    s.box("met3", gap_x - 0.2, g2v[1] + 0.4, g2v[0] + 0.5, g2v[1] + 1.0)
    ports.pad(s, "vss", gap_x)
    y_cmz = (cmc[1] + cmc[3]) / 2
    cmz_x = g2[0] + 2.0
    ports.top(s, "cmz", cmz_x, [
        (gap_x - 0.2, y_cmz - 0.3, cmc[0] + 0.5, y_cmz + 0.3),
        (gap_x - 0.2, 2.0, gap_x + 0.2, y_cmz + 0.3),
        (gap_x - 0.2, 1.4, cmz_x + 0.3, 2.0),
    ])
    ports.strip(s, "pgn", g2[0] + 6.0, PLATE_Y + 0.5)
    d1_x = g2[0] + 12.0
    ports.top(s, "d1", d1_x, [(d1_x - 0.3, 1.0, d1_x + 0.3, ab[0][1] + 0.5)])
    x = g2[2] + PLATE_GAP

    # C_DRV AND THE MILLER CAPACITOR ABOVE IT
    slots, g3 = plate(s, x, PLATE_Y, 1, 2, C_AB)
    drv = [unit(s, *slots[r][0], C_AB) for r in range(2)]
    bridge(s, drv[0], drv[1])
    bridge(s, ab[0], drv[0])
    ports.strip(s, "gdn", g3[0] + 4.0, PLATE_Y + 0.5)
    slots, g3c = plate(s, x, g3[3] + PLATE_GAP, 1, 1, C_CC)
    cc = unit(s, *slots[0][0], C_CC)
    gap_x = g3[2] + WIRE_GAP / 2
    s.box("met3", gap_x - 0.2, 0.0, gap_x + 0.2, g3c[1] + 1.0)
    s.box("met3", g3c[2] - 0.5, g3c[1] + 0.4, gap_x + 0.2, g3c[1] + 1.0)
    ports.pad(s, "outn", gap_x)
    y_za = (cc[1] + cc[3]) / 2
    za_x = g3[0] + 14.0
    ports.top(s, "za", za_x, [
        (cc[2] - 0.5, y_za - 0.3, gap_x + 0.2, y_za + 0.3),
        (gap_x - 0.2, 2.0, gap_x + 0.2, y_za + 0.3),
        (za_x - 0.3, 1.4, gap_x + 0.2, 2.0),
    ])
    return g3[2] + WIRE_GAP


def draw_centre(c, x_mid, ports):
    # C_S pieces outside, the C_CM pair inside, on the centre line
    s = Side(c, 0.0, False)
    w_cm = 2 * ENCLOSURE + C_CM + UNIT_GAP + C_CM
    slots, gcm = plate(s, x_mid - w_cm / 2, PLATE_Y, 2, 1, C_CM)
    cma = unit(s, *slots[0][0], C_CM)
    cmb = unit(s, *slots[0][1], C_CM)
    for net, t in (("d1", cma), ("d2", cmb)):
        xc = (t[0] + t[2]) / 2
        ports.top(s, net, xc, [(xc - 0.3, 1.0, xc + 0.3, t[1] + 0.5)])
    ports.strip(s, "cm1", x_mid, PLATE_Y + 0.5)
    w_s = 2 * ENCLOSURE + C_S
    for sign, net in ((-1, "fbp"), (1, "fbn")):
        x_in = x_mid + sign * (w_cm / 2 + PLATE_GAP)
        x_out = x_in + sign * w_s
        slots, gs = plate(s, min(x_in, x_out), PLATE_Y, 1, 1, C_S)
        t = unit(s, *slots[0][0], C_S)
        x_top = min(x_in, x_out) + ENCLOSURE + 1.2
        x_top = x_top if sign < 0 else min(x_in, x_out) + w_s - ENCLOSURE - 1.2
        ports.top(s, net, x_top, [(x_top - 0.3, 1.0, x_top + 0.3, t[1] + 0.5)])
        x_strip = min(x_in, x_out) + w_s - 0.3 if sign < 0 else min(x_in, x_out) + 0.3
        ports.strip(s, "cms", x_strip, PLATE_Y + 0.5)
    return w_cm + 2 * (PLATE_GAP + w_s)


def draw(layout):
    cell = layout.create_cell("bb_amp_caps")
    c = Canvas(layout, cell)
    ports = Ports()
    # the a side's extent first, on a scratch cell
    scratch = layout.create_cell("bb_amp_caps_scratch")
    half = draw_side(Side(Canvas(layout, scratch), 0.0, False), Ports())
    layout.delete_cell(scratch.cell_index())
    w_centre = 2 * ENCLOSURE + C_CM + UNIT_GAP + C_CM + 2 * (PLATE_GAP + 2 * ENCLOSURE + C_S)
    width = snap(2 * half + w_centre)
    draw_side(Side(c, 0.0, False), ports)
    draw_side(Side(c, width, True), ports)
    draw_centre(c, width / 2, ports)
    height = snap(cell.dbbox().top)
    return cell, width, height, ports.items
