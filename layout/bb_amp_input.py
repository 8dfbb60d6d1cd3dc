import klayout.db as db

from mixer_core import CUT_PITCH, ENDCAP, LAYERS, LINE, MCON_PITCH, SD, VIA_PITCH, Canvas, sd_contacts, snap

# DEVICE SIZES
# total width in um, fingers and length, as in cells/bb_amp.spice
SIZES = {
    "xpbias": (10.0, 2, 0.5),
    "xtail": (160.0, 32, 0.5),
    "xina": (800.0, 80, 0.5),
    "xinb": (800.0, 80, 0.5),
    "xsinka": (150.0, 15, 1.0),
    "xsinkb": (150.0, 15, 1.0),
    "xncasa": (100.0, 10, 0.5),
    "xncasb": (100.0, 10, 0.5),
    "xtopa": (40.0, 8, 0.5),
    "xtopb": (40.0, 8, 0.5),
    "xbnsrc": (5.0, 1, 0.5),
    "xbndiode": (2.0, 1, 1.0),
    "xholda": (1.0, 1, 1.0),
    "xholdb": (1.0, 1, 1.0),
}
DUMMY = "dummy"

# GATE CONTACTS
# distances from the diffusion edge, outwards: bar, licon, li, met1 pad, npc, via centre
BAR = 0.50
G_CUT = (0.25, 0.42)
G_LI = (0.16, 0.52)
G_M1 = (0.175, 0.495)
G_NPC = (0.15, 0.52)
G_VIA = 0.335

# RULES
TAP = 0.40
IMPLANT = 0.125
WELL = 0.18
LANE = 0.40
VIA_TOP = 0.16

# FLOOR PLAN
# x from the centre line; rings and the gate verticals from the pair's diffusion edge outwards
NTAP_IN = 0.30
PTAP_IN = 1.01
G_X = 1.86
EDGE_TAP_IN = 2.31
# y from the bottom edge: outer ring, pair well, n-tap ring with the tail rail, pair
Y_RING = 0.14
Y_WELL = 0.67
Y_NTAP = 0.85
TAIL_RAIL = (0.80, 1.30)
Y_PAIR = 1.90
# y above the pair's diffusion: n-tap ring, well and p-tap ring tops; well, tap and vdd rail of the PMOS rows
NTAP_TOP = 1.15
WELL_TOP = 1.33
PTAP_TOP = 1.86
PMOS_WELL = 3.27
PMOS_TAP = (3.45, 3.85)
PMOS_RAIL = (3.40, 3.90)
W_PAIR = 10.0
W_NMOS = 10.0
W_PMOS = 5.0
NMOS_DY = 3.40
PMOS_DY = 4.50
GAP_SIDE = 4.15
VDD_X = 0.60
TOP = 17.50

# levels above the pair's diffusion
LEVELS = {
    "ga": G_VIA,
    "gb": 0.965,
    "vss": 1.66,
    "fa": 2.36,
    "fb": 3.06,
    "d1": 14.40,
    "d2": 15.10,
    "ibias": 15.80,
    "hold": 16.50,
}
# bands over the NMOS diffusion, from its bottom
NMOS_BANDS = {"vss": (0.60, 3.20), "fa": (3.60, 6.40), "fb": (6.80, 9.60)}
PMOS_TAIL = (1.05, 3.95)

# parts beside the PMOS rows, centres from the centre line and bottoms above the pair
HOLD_X = 60.0
HOLD_DY = 12.50
DIODE_X = 57.0
DIODE_DY = 10.0
VSS_X = 65.0

MERGED = ("nwell", "diff", "tap", "poly", "li", "met1", "met2", "nsdm", "psdm", "npc", "lvtn")


class Shifted(Canvas):
    def __init__(self, layout, cell, dx):
        super().__init__(layout, cell)
        self.dx = dx

    def box(self, layer, x0, y0, x1, y1):
        super().box(layer, x0 + self.dx, y0, x1 + self.dx, y1)


# ROWS
def row(c, x0, y0, w, fingers, nets, implant, well=False, lvt=False):
    # fingers (device, length) left to right on one diffusion, a contact column on every strip
    assert len(nets) == len(fingers) + 1
    strips, gates = [], []
    x = x0
    for _, length in fingers:
        strips.append(x + SD / 2)
        gates.append((x + SD, length))
        x += SD + length
    strips.append(x + SD / 2)
    x1 = x + SD
    c.box("diff", x0, y0, x1, y0 + w)
    c.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + w + IMPLANT)
    if lvt:
        c.box("lvtn", x0 - WELL, y0 - WELL, x1 + WELL, y0 + w + WELL)
    for xl, length in gates:
        c.box("poly", xl, y0 - ENDCAP, xl + length, y0 + w + ENDCAP)
    spans = []
    for xc in strips:
        m0, m1 = sd_contacts(c, xc, y0, y0 + w)
        c.box("met1", xc - LINE / 2, m0 - 0.06, xc + LINE / 2, m1 + 0.06)
        spans.append((m0 - 0.06, m1 + 0.06))
    return {
        "x0": x0,
        "x1": x1,
        "y0": y0,
        "y1": y0 + w,
        "w": w,
        "devices": [d for d, _ in fingers],
        "nets": nets,
        "strips": strips,
        "gates": gates,
        "centres": [xl + length / 2 for xl, length in gates],
        "spans": spans,
    }


def width_of(fingers):
    return sum(SD + length for _, length in fingers) + SD


def edge(r, up):
    return r["y1"] if up > 0 else r["y0"]


def gate_contacts(c, r, groups, up, metal=True):
    # a poly bar over each group of fingers and a contact on each finger; returns the pad centre y
    y_edge = edge(r, up)

    def Y(v):
        return y_edge + up * v

    for group in groups:
        a = r["gates"][group[0]][0]
        b = r["gates"][group[-1]][0] + r["gates"][group[-1]][1]
        c.box("poly", a, Y(ENDCAP), b, Y(BAR))
        for i in group:
            xf = r["centres"][i]
            c.box("licon", xf - 0.085, Y(G_CUT[0]), xf + 0.085, Y(G_CUT[1]))
            c.box("li", xf - 0.085, Y(G_LI[0]), xf + 0.085, Y(G_LI[1]))
            if metal:
                c.box("mcon", xf - 0.085, Y(G_CUT[0]), xf + 0.085, Y(G_CUT[1]))
                c.box("met1", xf - LINE / 2, Y(G_M1[0]), xf + LINE / 2, Y(G_M1[1]))
    a = r["gates"][groups[0][0]][0]
    b = r["gates"][groups[-1][-1]][0] + r["gates"][groups[-1][-1]][1]
    c.box("npc", a - 0.10, Y(G_NPC[0]), b + 0.10, Y(G_NPC[1]))
    return Y(G_VIA)


def tie_dummies(c, r, group, strip, up):
    # dummy gates on li to a strip of their own net
    gate_contacts(c, r, [group], up, metal=False)
    y_edge = edge(r, up)
    xs = r["strips"][strip]
    xf = [r["centres"][i] for i in group]
    c.box("li", min(xf + [xs]) - 0.085, y_edge + up * G_LI[0], max(xf + [xs]) + 0.085, y_edge + up * G_LI[1])
    c.box("li", xs - 0.085, y_edge + up * G_LI[1], xs + 0.085, y_edge - up * 0.20)


def groups_of(r, pick):
    # runs of neighbouring fingers with the same key
    out = []
    for i, d in enumerate(r["devices"]):
        key = pick(d)
        if key is None:
            continue
        if out and out[-1][0] == key and out[-1][1][-1] == i - 1:
            out[-1][1].append(i)
        else:
            out.append((key, [i]))
    return out


def strip_line(c, x, y0, y1, width=LINE):
    c.box("met1", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def band(c, r, net, ya, yb, x_from=None, x_to=None):
    # met2 over the diffusion with vias on the strips of one net
    xs = [x for x, n in zip(r["strips"], r["nets"]) if n == net]
    for x in xs:
        c.cuts_column("via", x, ya, yb, VIA_PITCH, size=0.15, margin=0.055)
    a = min(xs + ([x_from] if x_from is not None else [])) - 0.20
    b = max(xs + ([x_to] if x_to is not None else [])) + 0.20
    c.box("met2", a, ya, b, yb)


def lane(c, y, a, b, h=LANE):
    c.box("met2", a - 0.20, y - h / 2, b + 0.20, y + h / 2)


def column_vias(c, x, ya, yb):
    c.cuts_column("via", x, ya, yb, VIA_PITCH, size=0.15, margin=0.055)


# TAPS
def tap(c, kind, x0, y0, x1, y1, metal=True, cut_margin=0.12):
    implant = "psdm" if kind == "p" else "nsdm"
    c.box("tap", x0, y0, x1, y1)
    c.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if x1 - x0 >= y1 - y0:
        yc = (y0 + y1) / 2
        c.cuts_row("licon", yc, x0, x1, CUT_PITCH, margin=cut_margin)
        c.box("li", x0, yc - 0.085, x1, yc + 0.085)
        if metal:
            c.cuts_row("mcon", yc, x0 + 0.10, x1 - 0.10, MCON_PITCH)
    else:
        xc = (x0 + x1) / 2
        c.cuts_column("licon", xc, y0, y1, CUT_PITCH, margin=cut_margin)
        c.box("li", xc - 0.085, y0, xc + 0.085, y1)
        if metal:
            c.cuts_column("mcon", xc, y0 + 0.15, y1 - 0.15, MCON_PITCH)


def ring(c, kind, xo, y0, y1, sides, metal, below=0.0):
    # symmetric tap ring, outer half width xo, sides among "lrbt", metal on some of them;
    # below: how far the sides' li and met1 reach down into a bottom side drawn apart
    t = TAP
    if "b" in sides:
        tap(c, kind, -xo, y0, xo, y0 + t, "b" in metal)
    if "t" in sides:
        tap(c, kind, -xo, y1 - t, xo, y1, "t" in metal)
    ya = y0 + t if "b" in sides else y0
    yb = y1 - t if "t" in sides else y1
    for s, x in (("l", -xo), ("r", xo - t)):
        tap(c, kind, x, ya, x + t, yb, s in metal, cut_margin=0.12)
        lo = y0 + t / 2 if "b" in sides else y0 - below
        hi = y1 - t / 2 if "t" in sides else y1
        c.box("li", x + t / 2 - 0.085, lo, x + t / 2 + 0.085, hi)
        if s in metal:
            c.box("met1", x, min(lo, y0), x + t, y1)
    for s, ya_, yb_ in (("b", y0, y0 + t), ("t", y1 - t, y1)):
        if s in sides and s in metal:
            c.box("met1", -xo, ya_, xo, yb_)


# PATTERNS
def pair_fingers():
    # 80 units of two fingers around a shared drain, ABBA so that both centroids sit on the centre line
    fingers = [(DUMMY, 0.5)] * 2
    for u in range(80):
        d = "xina" if u % 4 in (0, 3) else "xinb"
        fingers += [(d, 0.5), (d, 0.5)]
    fingers += [(DUMMY, 0.5)] * 2
    nets = ["tail"] * 2
    for k in range(161):
        if k % 2 == 0:
            nets.append("tail")
        else:
            nets.append("fa" if fingers[2 + k - 1][0] == "xina" else "fb")
    nets += ["tail"] * 2
    return fingers, nets


def nmos_fingers():
    # cascodes at the ends, sinks interleaved between them on the shared fold strips
    fingers = [(DUMMY, 0.5)] + [("xncasa", 0.5)] * 10
    nets = ["fa", "fa"] + ["d1", "fa"] * 5
    for i in range(30):
        fingers.append(("xsinka" if i % 4 in (0, 3) else "xsinkb", 1.0))
        k = i + 1
        nets.append("vss" if k % 2 else ("fa" if k % 4 == 0 else "fb"))
    fingers += [("xncasb", 0.5)] * 10 + [(DUMMY, 0.5)]
    nets += ["d2", "fb"] * 5 + ["fb"]
    return fingers, nets


def pmos_fingers():
    # one half, outer end first: dummy, tail, tops ABBA, bias diode at the inner end
    fingers = [(DUMMY, 0.5)] + [("xtail", 0.5)] * 16
    fingers += [("xtopa", 0.5)] * 2 + [("xtopb", 0.5)] * 4 + [("xtopa", 0.5)] * 2 + [("xpbias", 0.5)]
    nets = ["vdd", "vdd"] + ["tail", "vdd"] * 8 + ["d1", "vdd", "d2", "vdd", "d2", "vdd", "d1", "vdd", "ibias"]
    return fingers, nets


def check_sizes(rows):
    count = {}
    for r in rows:
        for d in r["devices"]:
            if d != DUMMY:
                count[d] = count.get(d, 0) + 1
                w, nf, length = SIZES[d]
                if abs(r["w"] - w / nf) > 1e-6:
                    raise SystemExit(f"{d}: finger {r['w']} um, schematic {w / nf}")
        for d, (_, length) in zip(r["devices"], r["gates"]):
            if d != DUMMY and abs(length - SIZES[d][2]) > 1e-6:
                raise SystemExit(f"{d}: length {length}")
    for d, (w, nf, _) in SIZES.items():
        if count.get(d) != nf:
            raise SystemExit(f"{d}: {count.get(d)} fingers drawn, {nf} in the schematic")


# REGION
def draw(layout):
    """returns (cell, width, height, ports)"""
    cell = layout.create_cell("bb_amp_input")
    p_fingers, p_nets = pair_fingers()
    xp = width_of(p_fingers) / 2
    half = snap(xp + EDGE_TAP_IN + TAP + IMPLANT)
    width = 2 * half
    yt = Y_PAIR + W_PAIR
    height = yt + TOP
    c = Shifted(layout, cell, half)
    lv = {k: yt + v for k, v in LEVELS.items()}

    # INPUT PAIR
    pair = row(c, -xp, Y_PAIR, W_PAIR, p_fingers, p_nets, "psdm", lvt=True)
    c.box("nwell", -xp - NTAP_IN - TAP - WELL, Y_WELL, xp + NTAP_IN + TAP + WELL, yt + WELL_TOP)
    active = groups_of(pair, lambda d: None if d == DUMMY else d)
    gate_contacts(c, pair, [g for _, g in active], 1)
    dummies = groups_of(pair, lambda d: d if d == DUMMY else None)
    tie_dummies(c, pair, dummies[0][1], 0, -1)
    tie_dummies(c, pair, dummies[-1][1], len(pair["strips"]) - 1, -1)
    for d, group in active:
        for i in group:
            x = pair["centres"][i]
            if d == "xina":
                c.via1(x, lv["ga"])
            else:
                strip_line(c, x, yt + G_M1[0], lv["gb"] + VIA_TOP)
                c.via1(x, lv["gb"])
    ga_x = [pair["centres"][i] for d, g in active if d == "xina" for i in g]
    gb_x = [pair["centres"][i] for d, g in active if d == "xinb" for i in g]
    lane(c, lv["ga"], -xp - G_X, max(ga_x), h=0.30)
    lane(c, lv["gb"], min(gb_x), xp + G_X, h=0.30)
    risers = {"fa": [], "fb": []}
    for x, net, (m0, _) in zip(pair["strips"], p_nets, pair["spans"]):
        if net == "tail":
            strip_line(c, x, m0, sum(TAIL_RAIL) / 2)
        else:
            strip_line(c, x, m0, lv[net] + VIA_TOP)
            c.via1(x, lv[net])
            risers[net].append(x)

    # RINGS
    ring(c, "n", xp + NTAP_IN + TAP, Y_NTAP, yt + NTAP_TOP, "lrbt", "lrb")
    c.box("met1", -xp - NTAP_IN - TAP, TAIL_RAIL[0], xp + NTAP_IN + TAP, TAIL_RAIL[1])
    # the outer ring's bottom side is the p-tap ring's too
    ring(c, "p", xp + PTAP_IN + TAP, Y_RING + TAP, yt + PTAP_TOP, "lrt", "lr", below=TAP / 2)
    ring(c, "p", half - IMPLANT, Y_RING, height - 0.15, "lrbt", "lrb")

    # NMOS ROW
    n_fingers, n_nets = nmos_fingers()
    xn = width_of(n_fingers) / 2
    yn = yt + NMOS_DY
    nmos = row(c, -xn, yn, W_NMOS, n_fingers, n_nets, "nsdm", lvt=True)
    tie_dummies(c, nmos, [0], 0, -1)
    tie_dummies(c, nmos, [len(n_fingers) - 1], len(nmos["strips"]) - 1, -1)
    n_groups = groups_of(nmos, lambda d: None if d == DUMMY else ("cm1" if "sink" in d else "vbn"))
    y_gate = gate_contacts(c, nmos, [g for _, g in n_groups], 1)
    vbn_x = []
    for key, group in n_groups:
        if key == "vbn":
            for i in group:
                c.via1(nmos["centres"][i], y_gate)
                vbn_x.append(nmos["centres"][i])
        else:
            a = nmos["centres"][group[0]] - LINE / 2
            b = nmos["centres"][group[-1]] + LINE / 2
            c.box("met1", a, yn + W_NMOS + G_M1[0], b, yn + W_NMOS + G_M1[1])

    # PMOS ROWS
    q_fingers, q_nets = pmos_fingers()
    wq = width_of(q_fingers)
    x_in = xn + GAP_SIDE
    yq = yt + PMOS_DY
    left = row(c, -x_in - wq, yq, W_PMOS, q_fingers, q_nets, "psdm")
    r_fingers = [("xbnsrc", 0.5)] + q_fingers[1:]
    r_nets = ["vbn"] + q_nets[1:]
    right = row(c, x_in, yq, W_PMOS, r_fingers[::-1], r_nets[::-1], "psdm")
    tie_dummies(c, left, [0], 0, -1)
    gate_contacts(c, left, [list(range(1, len(q_fingers)))], 1)
    y_ib = gate_contacts(c, right, [list(range(len(r_fingers)))], 1)
    for r in (left, right):
        c.box("nwell", r["x0"] - WELL, yt + PMOS_WELL, r["x1"] + WELL, yq + W_PMOS + WELL)
        tap(c, "n", r["x0"], yt + PMOS_TAP[0], r["x1"], yt + PMOS_TAP[1])
        pads = [r["centres"][i] for i, d in enumerate(r["devices"]) if d != DUMMY]
        for x in pads:
            c.via1(x, y_ib)
        ends = pads + [x for x, n in zip(r["strips"], r["nets"]) if n == "ibias"]
        lane(c, y_ib, min(ends), max(ends), h=0.30)

    # STRIPS OF THE PMOS ROWS
    tops = {"d1": [], "d2": [], "ibias": [], "vbn": []}
    for r, s in ((left, -1), (right, 1)):
        x_vdd = (r["x0"] - VDD_X) if s < 0 else (r["x1"] + VDD_X)
        c.box("met1", min(x_vdd, r["x0"]) - 0.15, yt + PMOS_RAIL[0], max(x_vdd, r["x1"]) + 0.15, yt + PMOS_RAIL[1])
        strip_line(c, x_vdd, yt + PMOS_RAIL[0], height - 0.30 + VIA_TOP, width=0.30)
        for x, net, (m0, _) in zip(r["strips"], r["nets"], r["spans"]):
            if net == "vdd":
                strip_line(c, x, m0, yt + sum(PMOS_RAIL) / 2)
            elif net != "tail":
                tops[net].append(x)
        x_tail = s * (xp + NTAP_IN + TAP / 2)
        band(c, r, "tail", yq + PMOS_TAIL[0], yq + PMOS_TAIL[1], x_from=x_tail, x_to=x_tail)
        column_vias(c, x_tail, yq + PMOS_TAIL[0], yq + PMOS_TAIL[1])
        c.box("met1", x_tail - TAP / 2, TAIL_RAIL[0], x_tail + TAP / 2, yq + PMOS_TAIL[1])
    for net in ("d1", "d2"):
        for x in tops[net]:
            strip_line(c, x, yq + 1.0, lv[net] + VIA_TOP)
            c.via1(x, lv[net])
    # vdd of both rows joined under the NMOS row
    y_vdd = yt + sum(PMOS_RAIL) / 2
    lane(c, y_vdd, left["x0"], right["x1"], h=0.30)
    for r in (left, right):
        for x in [x for x, n in zip(r["strips"], r["nets"]) if n == "vdd"][::4]:
            c.via1(x, y_vdd)
    for x in tops["ibias"]:
        strip_line(c, x, yq + 1.0, lv["ibias"] + VIA_TOP)
        c.via1(x, y_ib)
        c.via1(x, lv["ibias"])

    # NMOS STRIPS AND BANDS
    jog = {}
    for net, s in (("vss", -1), ("fa", -1), ("vss", 1), ("fb", 1)):
        # jogs on tail strips of the pair, which rise to no lane
        ideal = s * (xn + (2.0 if net != "vss" else 3.6))
        x = min((xs for xs, n in zip(pair["strips"], p_nets) if n == "tail"), key=lambda v: abs(v - ideal))
        jog[(net, s)] = x
    for net, (a, b) in NMOS_BANDS.items():
        xs = [x for (n, _), x in jog.items() if n == net]
        band(c, nmos, net, yn + a, yn + b, x_from=min(xs), x_to=max(xs))
        for x in xs:
            strip_line(c, x, lv[net] - VIA_TOP, yn + b + 0.05)
            c.via1(x, lv[net])
            column_vias(c, x, yn + a, yn + b)
    for x, net in zip(nmos["strips"], n_nets):
        if net in ("d1", "d2"):
            strip_line(c, x, yn + 1.0, lv[net] + VIA_TOP)
            c.via1(x, lv[net])
            tops[net].append(x)

    # LANES BELOW THE NMOS ROW
    lane(c, lv["vss"], -xp - PTAP_IN - TAP / 2, xp + PTAP_IN + TAP / 2)
    for x in (-xp - PTAP_IN - TAP / 2, xp + PTAP_IN + TAP / 2):
        c.via1(x, lv["vss"])
    lane(c, lv["fa"], min(risers["fa"]), max(risers["fa"]))
    lane(c, lv["fb"], min(risers["fb"]), max(risers["fb"]))

    # TOP LANES
    for net in ("d1", "d2"):
        lane(c, lv[net], min(tops[net]), max(tops[net]))
    lane(c, lv["ibias"], min(tops["ibias"]), max(tops["ibias"]))
    vbn_lane = y_gate

    # HOLD SWITCHES AND CASCODE BIAS DIODE
    hold_x, hold_pads, holds = [], [], []
    for s, d, g, f in ((-1, "xholda", "ga", "fbp"), (1, "xholdb", "gb", "fbn")):
        x0 = s * HOLD_X - 0.80
        nets = [g, f] if s < 0 else [f, g]
        h = row(c, x0, yt + HOLD_DY, SIZES[d][0], [(d, 1.0)], nets, "nsdm")
        y_g = gate_contacts(c, h, [[0]], 1)
        xg = h["centres"][0]
        strip_line(c, xg, y_g - VIA_TOP, lv["hold"] + VIA_TOP)
        c.via1(xg, lv["hold"])
        hold_x.append(xg)
        xs_g = h["strips"][0 if s < 0 else 1]
        xs_f = h["strips"][1 if s < 0 else 0]
        ym = yt + HOLD_DY + SIZES[d][0] / 2
        strip_line(c, xs_g, ym - VIA_TOP, ym + VIA_TOP)
        c.via1(xs_g, ym)
        c.box("met2", min(xs_g, s * (xp + G_X)) - 0.16, ym - 0.15, max(xs_g, s * (xp + G_X)) + 0.16, ym + 0.15)
        c.via1(s * (xp + G_X), ym)
        strip_line(c, xs_f, ym - VIA_TOP, height - 0.30 + VIA_TOP)
        hold_pads.append((f, xs_f))
        holds.append(h)
    lane(c, lv["hold"], min(hold_x), max(hold_x))

    diode = row(c, DIODE_X - 0.80, yt + DIODE_DY, 2.0, [("xbndiode", 1.0)], ["vbn", "vss"], "nsdm")
    y_d = gate_contacts(c, diode, [[0]], 1)
    xd, xs_d, xs_s = diode["centres"][0], diode["strips"][0], diode["strips"][1]
    c.box("met1", xs_d - LINE / 2, y_d - VIA_TOP, xd + LINE / 2, y_d + VIA_TOP)
    strip_line(c, xs_d, yt + DIODE_DY + 0.3, vbn_lane + VIA_TOP)
    c.via1(xs_d, vbn_lane)
    y_s = yt + DIODE_DY + 1.0
    c.via1(xs_s, y_s)
    c.box("met2", xs_s - 0.16, y_s - 0.15, VSS_X + 0.16, y_s + 0.15)
    c.via1(VSS_X, y_s)
    for x in tops["vbn"]:
        strip_line(c, x, yq + 1.0, vbn_lane + VIA_TOP)
        c.via1(x, vbn_lane)
    lane(c, vbn_lane, min(vbn_x), xs_d, h=0.30)

    # VERTICALS TO THE PADS
    for s in (-1, 1):
        strip_line(c, s * (xp + G_X), lv["ga" if s < 0 else "gb"] - VIA_TOP, height - 0.30 + VIA_TOP, width=0.30)
        c.via1(s * (xp + G_X), lv["ga" if s < 0 else "gb"])
        strip_line(c, s * VSS_X, lv["vss"] - VIA_TOP, height - 0.30 + VIA_TOP, width=0.30)
        c.via1(s * VSS_X, lv["vss"])
        c.cuts_row("mcon", height - 0.35, s * VSS_X - 0.10, s * VSS_X + 0.10, MCON_PITCH)
    strip_line(c, 0.0, yn + W_NMOS + G_M1[0], height - 0.30 + VIA_TOP, width=0.30)
    x_hold, x_ibias = -2.0, 2.0
    strip_line(c, x_hold, lv["hold"] - VIA_TOP, height - 0.30 + VIA_TOP)
    c.via1(x_hold, lv["hold"])
    strip_line(c, x_ibias, lv["ibias"] - VIA_TOP, height - 0.30 + VIA_TOP)
    c.via1(x_ibias, lv["ibias"])
    x_d1 = min(tops["d1"], key=lambda v: abs(v + 23.5))
    x_d2 = -x_d1
    for x, net in ((x_d1, "d1"), (x_d2, "d2")):
        strip_line(c, x, lv[net], height - 0.30 + VIA_TOP)

    # PADS
    pad_list = [
        ("ga", -(xp + G_X), 0.6),
        ("vss", -VSS_X, 1.2),
        (*hold_pads[0], 0.6),
        ("vdd", left["x0"] - VDD_X, 1.2),
        ("d1", x_d1, 0.6),
        ("hold", x_hold, 0.6),
        ("cm1", 0.0, 0.6),
        ("ibias", x_ibias, 0.6),
        ("d2", x_d2, 0.6),
        ("vdd", right["x1"] + VDD_X, 1.2),
        (*hold_pads[1], 0.6),
        ("vss", VSS_X, 1.2),
        ("gb", xp + G_X, 0.6),
    ]
    out = []
    y_pad = height - 0.30
    for net, x, w in pad_list:
        c.box("met2", x - w / 2, height - 0.60, x + w / 2, height)
        c.via1(x, y_pad)
        out.append((net, snap(x + half), snap(y_pad), w))
    xs = sorted(x for _, x, _, _ in out)
    assert all(b - a >= 1.0 for a, b in zip(xs, xs[1:])), xs

    check_sizes([pair, nmos, left, right, diode] + holds)
    for name in MERGED:
        index = layout.layer(*LAYERS[name])
        region = db.Region(cell.shapes(index))
        region.merge()
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)
    return cell, snap(width), snap(height), out
