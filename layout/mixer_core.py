import sys

import klayout.db as db

# DEVICE SIZES
# total width in um and fingers, as in cells/lo_buffer.spice and cells/switch_quad.spice
BUFFER_SIZES = {
    "enable_na": (1.0, 1),
    "enable_nb": (1.0, 1),
    "enable_pa": (1.0, 1),
    "enable_pb": (0.42, 1),
    "phase_n": (1.5, 1),
    "phase_p": (3.5, 1),
    "gate_na": (4.95, 1),
    "gate_nb": (4.95, 1),
    "gate_pa": (0.42, 1),
    "gate_pb": (6.0, 2),
    "drive1_n": (2.185, 1),
    "drive1_p": (6.0, 1),
    "drive2_n": (6.3, 2),
    "drive2_p": (12.45, 3),
    "drive3_n": (16.5, 3),
    "drive3_p": (47.5, 10),
}
SWITCH_SIZE = (96.0, 24)
DUMMIES = 1
LENGTH = 0.15

# BUFFER TOPOLOGY
# kind, gate, drain, source
BUFFER_DEVICES = {
    "enable_na": ("n", "lo", "enable_b", "enable_mid"),
    "enable_nb": ("n", "nand_next", "enable_mid", "vss"),
    "enable_pa": ("p", "lo", "enable_b", "vdd"),
    "enable_pb": ("p", "nand_next", "enable_b", "vdd"),
    "phase_n": ("n", "enable_b", "phase", "vss"),
    "phase_p": ("p", "enable_b", "phase", "vdd"),
    "gate_na": ("n", "nand_prev", "nand_out", "gate_mid"),
    "gate_nb": ("n", "phase", "gate_mid", "vss"),
    "gate_pa": ("p", "nand_prev", "nand_out", "vdd"),
    "gate_pb": ("p", "phase", "nand_out", "vdd"),
    "drive1_n": ("n", "nand_out", "drive1", "vss"),
    "drive1_p": ("p", "nand_out", "drive1", "vdd"),
    "drive2_n": ("n", "drive1", "drive2", "vss"),
    "drive2_p": ("p", "drive1", "drive2", "vdd"),
    "drive3_n": ("n", "drive2", "g", "vss"),
    "drive3_p": ("p", "drive2", "g", "vdd"),
}

# columns from the centre outwards, each an NMOS under a PMOS with one gate net
COLUMNS = [
    ("enable_na", "enable_pa"),
    ("enable_nb", "enable_pb"),
    ("phase_n", "phase_p"),
    ("gate_nb", "gate_pb"),
    ("gate_na", "gate_pa"),
    ("drive1_n", "drive1_p"),
    ("drive2_n", "drive2_p"),
    ("drive3_n", "drive3_p"),
]

# channel lanes, from the NMOS side
TRACK_LANES = {
    "enable_mid": 0,
    "gate_mid": 0,
    "g": 0,
    "phase": 1,
    "drive1": 1,
    "enable_b": 4,
    "nand_out": 4,
    "drive2": 4,
}
LANES = 5
RING_OUT_LANE = 4

# RING WIRING
# quadrant of each channel, the lanes of its ring inputs, and the spine of each ring net
CHANNELS = {
    0: {"trans": "M90", "prev_lane": 1, "next_lane": 2},
    1: {"trans": "R0", "prev_lane": 1, "next_lane": 2},
    2: {"trans": "M0", "prev_lane": 1, "next_lane": 3},
    3: {"trans": "R180", "prev_lane": 2, "next_lane": 1},
}
SPINE_X = {3: -3.00, 0: -1.00, 1: 1.00, 2: 3.00}

# RULES
GRID = 0.005
SD = 0.30
PITCH = SD + LENGTH
ENDCAP = 0.13
BAR = 0.20
PAD = 0.33
PAD_GAP = 0.12
CUT = 0.17
CUT_PITCH = 0.34
MCON_PITCH = 0.36
VIA_PITCH = 0.32
LINE = 0.26
COLUMN_GAP = 0.60
LANE_PITCH = 0.70
TRACK = 0.30
G_TRACK = 0.50
STUB = 0.34
SPINE = 0.34

# FLOOR PLAN
SWITCH_X = 1.50
SWITCH_Y = 0.80
BUFFER_X = 2.10
RF_BAR = 0.50
RING_MARGIN = 0.60
RING_TAP = 0.40

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "polyres": (66, 13),
    "lvtn": (125, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}
MERGED = ("nwell", "diff", "tap", "poly", "li", "met1", "met2", "met3", "met4", "nsdm", "psdm", "npc")
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}


def snap(v):
    return round(v / GRID) * GRID


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.DText(text, snap(x), snap(y)))

    def cuts_column(self, layer, x, y0, y1, pitch, size=CUT, margin=0.0):
        # square cuts centred in [y0, y1]
        span = y1 - y0 - 2 * margin
        count = max(1, int((span - size) / pitch + 1e-6) + 1)
        length = (count - 1) * pitch + size
        start = snap(y0 + (y1 - y0 - length) / 2)
        for k in range(count):
            y = start + k * pitch
            self.box(layer, x - size / 2, y, x + size / 2, y + size)
        return start, start + length

    def cuts_row(self, layer, y, x0, x1, pitch, size=CUT, margin=0.0):
        span = x1 - x0 - 2 * margin
        count = max(1, int((span - size) / pitch + 1e-6) + 1)
        length = (count - 1) * pitch + size
        start = snap(x0 + (x1 - x0 - length) / 2)
        for k in range(count):
            x = start + k * pitch
            self.box(layer, x, y - size / 2, x + size, y + size / 2)

    def via1(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
        self.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def tap_strip(self, kind, x0, y0, x1, y1):
        # horizontal tap with licon, li and mcon
        implant = "psdm" if kind == "p" else "nsdm"
        self.box("tap", x0, y0, x1, y1)
        self.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        yc = (y0 + y1) / 2
        self.cuts_row("licon", yc, x0, x1, CUT_PITCH, margin=0.12)
        self.box("li", x0, yc - 0.085, x1, yc + 0.085)
        self.cuts_row("mcon", yc, x0 + 0.1, x1 - 0.1, MCON_PITCH)


# DEVICE
def sd_contacts(c, xc, ya, yb):
    # licon, li and mcon column on one source or drain, returns the mcon span
    y0, y1 = min(ya, yb), max(ya, yb)
    l0, l1 = c.cuts_column("licon", xc, y0, y1, CUT_PITCH, margin=0.06)
    li0, li1 = l0 - 0.09, l1 + 0.09
    c.box("li", xc - 0.085, li0, xc + 0.085, li1)
    return c.cuts_column("mcon", xc, li0, li1, MCON_PITCH)


def gate_pad(c, xg, y_edge, up, metal=True):
    # poly pad with licon, li and mcon at xg, starting at y_edge and growing in direction up
    def Y(v):
        return y_edge + up * v

    c.box("poly", xg - PAD / 2, Y(0), xg + PAD / 2, Y(PAD))
    c.box("licon", xg - 0.085, Y(0.08), xg + 0.085, Y(0.25))
    c.box("npc", xg - 0.185, Y(-0.02), xg + 0.185, Y(0.35))
    c.box("li", xg - 0.085, Y(-0.01), xg + 0.085, Y(0.34))
    if metal:
        c.box("mcon", xg - 0.085, Y(0.08), xg + 0.085, Y(0.25))
    return Y(0.08), Y(0.25)


def mos(c, x0, base, up, w, nf, strip_nets):
    # multi-finger MOS, gate pad on the left, gate bar towards up

    def Y(v):
        return base + up * v

    width = nf * PITCH + SD
    c.box("diff", x0, Y(0), x0 + width, Y(w))
    for i in range(nf):
        xf = x0 + SD + i * PITCH
        c.box("poly", xf, Y(-ENDCAP), xf + LENGTH, Y(w + ENDCAP + BAR))
    xg = x0 - PAD_GAP - PAD / 2
    c.box("poly", xg - PAD / 2, Y(w + ENDCAP), x0 + SD + (nf - 1) * PITCH + LENGTH, Y(w + ENDCAP + BAR))
    g0, g1 = gate_pad(c, xg, Y(w + ENDCAP), up)
    strips = []
    for j in range(nf + 1):
        xc = x0 + SD / 2 + j * PITCH
        m0, m1 = sd_contacts(c, xc, Y(0), Y(w))
        strips.append((xc, strip_nets[j], m0, m1))
    return {"width": width, "strips": strips, "gate": (xg, min(g0, g1), max(g0, g1))}


def strip_nets(drain, source, first, nf):
    nets = (source, drain) if first == "S" else (drain, source)
    return [nets[j % 2] for j in range(nf + 1)]


RAILS = ("vdd", "vss")


def column_nets(n_name, p_name):
    # the strip order that keeps NMOS and PMOS channel lines of one x on one net
    _, gn, dn, sn = BUFFER_DEVICES[n_name]
    _, gp, dp, sp = BUFFER_DEVICES[p_name]
    assert gn == gp, (n_name, p_name)
    nf_n = BUFFER_SIZES[n_name][1]
    nf_p = BUFFER_SIZES[p_name][1]
    for fn in "SD":
        for fp in "SD":
            a = strip_nets(dn, sn, fn, nf_n)
            b = strip_nets(dp, sp, fp, nf_p)
            if all(x == y or x in RAILS or y in RAILS for x, y in zip(a, b)):
                return a, b
    raise SystemExit(f"no strip order for {n_name} and {p_name}")


# LO BUFFER
def draw_buffer(c):
    # one lo_buffer, NMOS row at the bottom
    w_of = {name: snap(size[0] / size[1]) for name, size in BUFFER_SIZES.items()}
    for name, (w, nf) in BUFFER_SIZES.items():
        if abs(w_of[name] * nf - w) > 0.01 * w:
            raise SystemExit(f"{name}: {w} um in {nf} fingers is off the grid")
    w_n = max(w_of[n] for n, _ in COLUMNS)
    w_p = max(w_of[p] for _, p in COLUMNS)

    # rows and channel
    yb = SWITCH_Y + snap(SWITCH_SIZE[0] / SWITCH_SIZE[1]) + 1.00
    vss_rail = (yb, yb + 0.60)
    y_n = yb + 0.90
    y_ch0 = y_n + w_n + 0.50
    lane_y = [y_ch0 + 0.35 + k * LANE_PITCH for k in range(LANES)]
    y_ch1 = lane_y[-1] + 0.35
    y_p = y_ch1 + 0.50 + w_p
    vdd_rail = (y_p + 0.30, y_p + 0.90)

    # devices
    x0 = BUFFER_X
    lines = {}
    gate_lines = []
    columns = []
    for n_name, p_name in COLUMNS:
        nets_n, nets_p = column_nets(n_name, p_name)
        dn = mos(c, x0, y_n, 1, w_of[n_name], BUFFER_SIZES[n_name][1], nets_n)
        dp = mos(c, x0, y_p, -1, w_of[p_name], BUFFER_SIZES[p_name][1], nets_p)
        # strip lines reach their own lane, or cross the channel where there is none
        for xc, net, m0, m1 in dn["strips"]:
            if net == "vss":
                c.box("met1", xc - LINE / 2, vss_rail[0] + 0.1, xc + LINE / 2, m1 + 0.06)
            else:
                end = lane_y[TRACK_LANES[net]] + 0.2 if net in TRACK_LANES else y_ch1
                c.box("met1", xc - LINE / 2, m0 - 0.06, xc + LINE / 2, end)
                lines.setdefault(net, set()).add(xc)
        for xc, net, m0, m1 in dp["strips"]:
            if net == "vdd":
                c.box("met1", xc - LINE / 2, m0 - 0.06, xc + LINE / 2, vdd_rail[1] - 0.1)
            else:
                end = lane_y[TRACK_LANES[net]] - 0.2 if net in TRACK_LANES else y_ch0
                c.box("met1", xc - LINE / 2, end, xc + LINE / 2, m1 + 0.06)
                lines.setdefault(net, set()).add(xc)
        xg = dn["gate"][0]
        gate_net = BUFFER_DEVICES[n_name][1]
        c.box("met1", xg - LINE / 2, dn["gate"][1] - 0.06, xg + LINE / 2, dp["gate"][2] + 0.06)
        lines.setdefault(gate_net, set()).add(xg)
        gate_lines.append((gate_net, xg, dp["gate"][2]))
        width = max(dn["width"], dp["width"])
        columns.append((x0, width))
        x0 = x0 + width + COLUMN_GAP + PAD_GAP + PAD
    x_end = columns[-1][0] + columns[-1][1]

    # implants and well
    x_left = 0.0
    x_right = x_end + 0.60
    c.box("nsdm", columns[0][0] - 0.125, y_n - 0.125, x_end + 0.125, y_n + w_n + 0.125)
    c.box("psdm", columns[0][0] - 0.125, y_p - w_p - 0.125, x_end + 0.125, y_p + 0.125)
    c.box("nwell", x_left, y_p - w_p - 0.18, x_right, y_p + 1.25)

    # rails and body ties
    c.tap_strip("p", x_left, yb + 0.10, x_right + RING_MARGIN, yb + 0.50)
    c.box("met1", x_left, vss_rail[0], x_right, vss_rail[1])
    c.tap_strip("n", x_left, y_p + 0.40, x_right - 0.30, y_p + 0.80)
    c.box("met1", x_left, vdd_rail[0], x_right, vdd_rail[1])

    # channel tracks
    spans = {}
    for net, xs in lines.items():
        if net not in TRACK_LANES:
            if len(xs) > 1:
                raise SystemExit(f"net {net} has {len(xs)} lines and no lane")
            continue
        lane = TRACK_LANES[net]
        half = (G_TRACK if net == "g" else TRACK) / 2
        a, b = min(xs) - 0.16, max(xs) + 0.16
        for other, (lane2, a2, b2) in spans.items():
            if lane2 == lane and a < b2 + 0.30 and a2 < b + 0.30:
                raise SystemExit(f"tracks {net} and {other} overlap in lane {lane}")
        spans[net] = (lane, a, b)
        c.box("met2", a, lane_y[lane] - half, b, lane_y[lane] + half)
        for x in sorted(xs):
            c.via1(x, lane_y[lane])

    gates = {net: (x, y_top) for net, x, y_top in gate_lines}
    for k, ch in CHANNELS.items():
        for net, lane in (("nand_prev", ch["prev_lane"]), ("nand_next", ch["next_lane"])):
            x = gates[net][0]
            for other, (lane2, a2, b2) in spans.items():
                if lane2 == lane and a2 - 0.5 < x < b2 + 0.5:
                    raise SystemExit(f"pin {net} of channel {k} meets track {other} in lane {lane}")
    return {
        "lane_y": lane_y,
        "x_right": x_right,
        "vss_rail": vss_rail,
        "vdd_rail": vdd_rail,
        "y_top": y_p + 1.25,
        "lo": gates["lo"],
        "prev": gates["nand_prev"][0],
        "next": gates["nand_next"][0],
        "out": min(lines["nand_out"]),
        "g_span": spans["g"][1:],
        "g_lane": lane_y[TRACK_LANES["g"]],
    }


# SWITCH
def draw_switch(c, pins):
    w = snap(SWITCH_SIZE[0] / SWITCH_SIZE[1])
    nf = SWITCH_SIZE[1] + 2 * DUMMIES
    x0, y0 = SWITCH_X, SWITCH_Y
    width = nf * PITCH + SD
    c.box("diff", x0, y0, x0 + width, y0 + w)
    c.box("nsdm", x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)
    active = range(DUMMIES, nf - DUMMIES)
    for i in range(nf):
        xf = x0 + SD + i * PITCH
        if i in active:
            c.box("poly", xf, y0 - ENDCAP, xf + LENGTH, y0 + w + 0.48)
        else:
            c.box("poly", xf, y0 - ENDCAP - BAR, xf + LENGTH, y0 + w + ENDCAP)

    # gate bar and strap
    xa = x0 + SD + DUMMIES * PITCH
    xb = x0 + SD + (nf - DUMMIES - 1) * PITCH + LENGTH
    c.box("poly", xa, y0 + w + ENDCAP, xb, y0 + w + 0.48)
    for i in active:
        xc = x0 + SD + i * PITCH + LENGTH / 2
        # end contacts moved inside the bar
        xc += 0.06 if i == active[0] else -0.06 if i == active[-1] else 0.0
        c.box("licon", xc - 0.085, y0 + w + 0.23, xc + 0.085, y0 + w + 0.40)
        c.box("mcon", xc - 0.085, y0 + w + 0.23, xc + 0.085, y0 + w + 0.40)
    c.box("npc", xa - 0.11, y0 + w + ENDCAP, xb + 0.11, y0 + w + 0.50)
    c.box("li", xa - 0.11, y0 + w + 0.23, xb + 0.11, y0 + w + 0.40)
    strap = (y0 + w + 0.17, y0 + w + 0.60)
    x_drop = (pins["g_span"][0] + pins["g_span"][1]) / 2
    c.box("met1", xa - 0.15, strap[0], max(xb + 0.15, x_drop + 0.45), strap[1])

    # dummy gates tied to their outer source on li
    for i, side in ((0, -1), (nf - 1, 1)):
        xf = x0 + SD + i * PITCH
        xg = x0 - PAD_GAP - PAD / 2 if side < 0 else x0 + width + PAD_GAP + PAD / 2
        xs = x0 + SD / 2 if side < 0 else x0 + width - SD / 2
        c.box("poly", min(xf, xg), y0 - ENDCAP - BAR, max(xf + LENGTH, xg), y0 - ENDCAP)
        gate_pad(c, xg, y0 - ENDCAP, -1, metal=False)
        c.box("li", min(xg, xs) - 0.085, y0 - 0.30, max(xg, xs) + 0.085, y0 - ENDCAP)
        c.box("li", xs - 0.085, y0 - 0.30, xs + 0.085, y0 + 0.30)

    # sources and drains
    rf_strap = (y0 + 0.25, y0 + 1.65)
    n_strap = (y0 + 2.35, y0 + 3.75)
    for j in range(nf + 1):
        xc = x0 + SD / 2 + j * PITCH
        m0, m1 = sd_contacts(c, xc, y0, y0 + w)
        c.box("met1", xc - LINE / 2, m0 - 0.06, xc + LINE / 2, m1 + 0.06)
        is_rf = DUMMIES < j < nf - DUMMIES and (j - DUMMIES) % 2 == 1
        ya, yb = rf_strap if is_rf else n_strap
        c.cuts_column("via", xc, ya, yb, VIA_PITCH, size=0.15, margin=0.055)
    c.box("met2", 0.0, rf_strap[0], x0 + width - PITCH, rf_strap[1])
    c.box("met2", x0 - 0.05, n_strap[0], pins["x_edge"], n_strap[1])
    c.box("met2", 0.0, 0.0, RF_BAR / 2, rf_strap[1])

    # gate wire from the last stage
    c.box("met2", x_drop - 0.40, strap[0] + 0.03, x_drop + 0.40, pins["g_lane"])
    c.via1(x_drop - 0.20, (strap[0] + strap[1]) / 2)
    c.via1(x_drop + 0.20, (strap[0] + strap[1]) / 2)
    return {"g": (x_drop, (strap[0] + strap[1]) / 2), "n": n_strap}


# TOP
def transform(name):
    return getattr(db.DTrans, name)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mixer_core")
    channel = layout.create_cell("channel")
    c = Canvas(layout, channel)

    pins = draw_buffer(c)
    x_ring = snap(pins["x_right"] + RING_MARGIN)
    y_ring = snap(pins["y_top"] + RING_MARGIN)
    x_edge = x_ring + RING_TAP
    y_edge = y_ring + RING_TAP
    pins["x_edge"] = x_edge
    sw = draw_switch(c, pins)

    # vss rail to the ring
    c.box("met1", pins["x_right"], pins["vss_rail"][0], x_edge, pins["vss_rail"][1])

    # vdd between halves
    x_vdd = pins["x_right"] - 0.30
    y_vdd = (pins["vdd_rail"][0] + pins["vdd_rail"][1]) / 2
    c.via1(x_vdd, y_vdd)
    c.via2(x_vdd, y_vdd)
    c.box("met3", x_vdd - 0.40, 0.0, x_vdd + 0.40, y_vdd + 0.165)

    # lo input to the top edge
    x_lo, y_lo = pins["lo"]
    c.via1(x_lo, y_lo - 0.1)
    c.box("met2", x_lo - 0.15, y_lo - 0.23, x_lo + 0.15, y_edge)

    # ring
    r = Canvas(layout, top)
    r.box("tap", -x_edge, -y_edge, x_edge, -y_ring)
    r.box("tap", -x_edge, y_ring, x_edge, y_edge)
    r.box("tap", -x_edge, -y_ring, -x_ring, y_ring)
    r.box("tap", x_ring, -y_ring, x_edge, y_ring)
    r.box("psdm", -x_edge - 0.125, -y_edge - 0.125, x_edge + 0.125, -y_ring + 0.125)
    r.box("psdm", -x_edge - 0.125, y_ring - 0.125, x_edge + 0.125, y_edge + 0.125)
    r.box("psdm", -x_edge - 0.125, -y_ring, -x_ring + 0.125, y_ring)
    r.box("psdm", x_ring - 0.125, -y_ring, x_edge + 0.125, y_ring)
    ym = (y_ring + y_edge) / 2
    xm = (x_ring + x_edge) / 2
    for s in (-1, 1):
        r.cuts_row("licon", s * ym, -x_ring, x_ring, CUT_PITCH)
        r.cuts_column("licon", s * xm, -y_ring + 0.2, y_ring - 0.2, CUT_PITCH)
        r.cuts_row("mcon", s * ym, -x_ring, x_ring, MCON_PITCH)
        r.cuts_column("mcon", s * xm, -y_ring + 0.2, y_ring - 0.2, MCON_PITCH)
    r.box("li", -x_edge, -y_edge, x_edge, -y_ring)
    r.box("li", -x_edge, y_ring, x_edge, y_edge)
    r.box("li", -x_edge, -y_ring, -x_ring, y_ring)
    r.box("li", x_ring, -y_ring, x_edge, y_ring)
    r.box("met1", -x_edge, -y_edge, x_edge, -y_ring)
    r.box("met1", -x_edge, y_ring, x_edge, y_edge)
    r.box("met1", -x_edge, -y_ring, -x_ring, y_ring)
    r.box("met1", x_ring, -y_ring, x_edge, y_ring)

    # channels
    for k, ch in CHANNELS.items():
        top.insert(db.DCellInstArray(channel.cell_index(), transform(ch["trans"])))

    # ring nets: stubs on met3 to spines on met4
    lane_y = pins["lane_y"]
    ends = {k: [] for k in SPINE_X}
    for k, ch in CHANNELS.items():
        t = transform(ch["trans"])
        prev_net = (k - 1) % 4
        next_net = (k + 1) % 4
        stubs = [
            (pins["out"], lane_y[RING_OUT_LANE], k, "out"),
            (pins["prev"], lane_y[ch["prev_lane"]], prev_net, "gate"),
            (pins["next"], lane_y[ch["next_lane"]], next_net, "gate"),
        ]
        for x, y, net, kind in stubs:
            p = t * db.DPoint(x, y)
            if kind == "gate":
                r.via1(p.x, p.y)
            r.via2(p.x, p.y)
            xs = SPINE_X[net]
            sign = 1 if p.x > xs else -1
            r.box("met3", xs - sign * 0.19, p.y - STUB / 2, p.x + sign * 0.165, p.y + STUB / 2)
            r.via3(xs, p.y)
            ends[net].append(p.y)
    for net, ys in ends.items():
        xs = SPINE_X[net]
        r.box("met4", xs - SPINE / 2, min(ys) - 0.2, xs + SPINE / 2, max(ys) + 0.2)

    # ports
    for k, ch in CHANNELS.items():
        t = transform(ch["trans"])
        p = t * db.DPoint(x_lo, y_edge - 0.2)
        r.label("met2", f"lo{k}", p.x, p.y)
        p = t * db.DPoint(x_edge - 0.2, (sw["n"][0] + sw["n"][1]) / 2)
        r.label("met2", f"n{k}", p.x, p.y)
        p = t * db.DPoint(*sw["g"])
        r.label("met1", f"g{k}", p.x, p.y)
    r.label("met2", "rf", 0.0, 0.0)
    r.label("met1", "vss", 0.0, -ym)
    p = db.DPoint(pins["x_right"] - 1.0, (pins["vdd_rail"][0] + pins["vdd_rail"][1]) / 2)
    r.label("met1", "vdd", p.x, p.y)

    top.flatten(True)
    for name in MERGED:
        index = layout.layer(*LAYERS[name])
        region = db.Region(top.shapes(index))
        region.merge()
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    return layout, top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_core.gds"
    layout, top = build()
    layout.write(out)
    box = top.dbbox()
    print(f"{out}: {box.width():.3f} x {box.height():.3f} um")


if __name__ == "__main__":
    main()
