import klayout.db as db

from mixer_core import LAYERS, Canvas, snap

# UNITS
# res_high_po heads as Magic's generators draw them, turned to lie along x
UNIT = 250.0
NARROW = 0.35
WIDE = 1.41
HEAD = 2.08
SLOT = 2.00
SLOTS = {NARROW: [(0.08, 0.27)], WIDE: [(0.255, 0.445), (0.965, 1.155)]}
MCON_ROWS = {NARROW: [0.09], WIDE: [0.08, 0.44, 0.80, 1.16]}
HEAD_M1 = {NARROW: (0.045, 0.305), WIDE: (0.05, 1.36)}
MCONS = 6
ROW = 0.56  # 0.35 um rows, poly gap 0.21 (poly.2)

# LONG GROUPS
# from the bottom: name, 250 um units a side, ends of the a chain and of the b chain (start, end)
GROUPS = [
    ("rf", 8, ("fbp", "ga"), ("fbn", "gb")),
    ("rdc", 32, ("d1", "gdn"), ("d2", "gdp")),
    ("rdrv", 8, ("nbias", "gdn"), ("nbias", "gdp")),
    ("rab", 4, ("ibias", "pgn"), ("ibias", "pgp")),
    ("rcm", 2, ("d1", "cm1"), ("d2", "cm1")),
]
# a b b a in each group, so both sides share one centroid
PATTERN = "abba"

# SHORT ROW
# left half from the edge, mirrored on the right: width, body length, outer head, inner head
RZ = (WIDE, 16.0, "d1", "za")
RS = (NARROW, 50.0, "fbp", "cms")
RCMC = (WIDE, 13.1, "cmfb", "cmz")
RS_GAP = 1.00  # rs head to rcmc head

B_SIDE = {"fbp": "fbn", "ga": "gb", "d1": "d2", "gdn": "gdp", "pgn": "pgp", "za": "zb"}

# WIRING
# column lines from the edge inwards; even ones rise to their pads, odd ones end on a lane
COLUMN = ["ga", "fbp", "d1", "nbias", "gdn", "ibias", "pgn", "cm1"]
# top lanes from the bottom; cms shares lane 0 between the rs heads
LANES = ["fbp", "nbias", "ibias", "cm1"]
# pads beside the centre line, offsets from it
CENTRE_PADS = {"nbias": -5.0, "cm1": -3.0, "cms": 0.0, "ibias": 3.0, "vss": 5.0}
VSS_PAD = 1.0
PAD = 0.60
# link tracks at the right heads, from the body end
TRACK = {"a": 1.50, "b": 0.60}

# FLOOR PLAN
RING = (0.13, 0.53)
COLUMN_X = 1.00
COLUMN_PITCH = 0.56
LINE = 0.28
X_HEAD = 5.50
Y0 = 1.05
LANE_GAP = 0.30  # rpm edge to lane 0
LANE_PITCH = 0.56
WIDTH = round(snap(2 * X_HEAD + 2 * HEAD + UNIT), 3)


def b_net(net):
    return B_SIDE.get(net, net)


def a_net(net):
    return next((a for a, b in B_SIDE.items() if b == net), net)


def s_of(end):
    # direction from a head's body edge to its outer end, as in unit()
    return -1 if end == "left" else 1


def via(c, x, y):
    # via1, met1 long in x, met2 long in y
    c.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    c.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    c.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def unit(c, x0, y, length, w):
    # poly from x0 along x, body of length between the heads; returns both heads
    b0, b1 = x0 + HEAD, x0 + HEAD + length
    c.box("poly", x0, y, b1 + HEAD, y + w)
    c.box("polyres", b0, y, b1, y + w)
    m0, m1 = HEAD_M1[w]
    heads = []
    for s, edge in ((-1, b0), (1, b1)):
        outer = edge + s * HEAD
        for a, b in SLOTS[w]:
            c.box("licon", edge, y + a, edge + s * SLOT, y + b)
        c.box("li", outer, y, edge - s * 0.08, y + w)
        for r in MCON_ROWS[w]:
            for k in range(MCONS):
                u = 0.095 + k * 0.36
                c.box("mcon", outer - s * u, y + r, outer - s * (u + 0.17), y + r + 0.17)
        c.box("met1", outer - s * 0.03, y + m0, outer - s * 2.135, y + m1)
        heads.append({"x0": min(outer, edge), "x1": max(outer, edge), "edge": edge, "outer": outer,
                      "y": y + (m0 + m1) / 2, "y0": y + m0, "y1": y + m1})
    return heads


def stack_rows():
    # long rows from the bottom: (net at the left head, net at the right head, side)
    rows = [("vss", "vss", None)]
    for name, n, a_ends, b_ends in GROUPS:
        count = {"a": 0, "b": 0}
        for i in range(2 * n):
            side = PATTERN[i % 4]
            j = count[side]
            count[side] += 1
            ends = a_ends if side == "a" else b_ends

            def node(m):
                return ends[0] if m == 0 else ends[1] if m == n else f"{name}_{side}{m}"

            # the a chain enters at the left, the b chain at the right
            forward = (j % 2 == 0) == (side == "a")
            left, right = (node(j), node(j + 1)) if forward else (node(j + 1), node(j))
            rows.append((left, right, side))
        rows.append(("vss", "vss", None))
    return rows


def ring(c, w, h):
    t0, t1 = RING
    sides = [(t0, t0, w - t0, t1), (t0, h - t1, w - t0, h - t0), (t0, t1, t1, h - t1), (w - t1, t1, w - t0, h - t1)]
    for x0, y0, x1, y1 in sides:
        c.box("tap", x0, y0, x1, y1)
        c.box("li", x0, y0, x1, y1)
        c.box("met1", x0, y0, x1, y1)
    m = (t0 + t1) / 2
    for y in (m, h - m):
        c.cuts_row("licon", y, t0, w - t0, 0.34, margin=0.12)
        c.cuts_row("mcon", y, t0, w - t0, 0.36, margin=0.06)
    for x in (m, w - m):
        c.cuts_column("licon", x, t1 + 0.2, h - t1 - 0.2, 0.34)
        c.cuts_column("mcon", x, t1 + 0.2, h - t1 - 0.2, 0.36)


def draw(layout):
    """returns (cell, width, height, ports)"""
    cell = layout.create_cell("bb_amp_res")
    c = Canvas(layout, cell)
    w = WIDTH
    xc = w / 2
    col_a = {net: COLUMN_X + k * COLUMN_PITCH for k, net in enumerate(COLUMN)}
    col_b = {b_net(net): w - x for net, x in col_a.items()}
    column = {"a": col_a, "b": col_b}
    reach = {"a": {}, "b": {}}  # column line: lowest stub

    def to_column(side, net, head):
        x = column[side][net]
        if side == "a":
            c.box("met1", x - 0.16, head["y"] - 0.13, head["x0"] + 0.03, head["y"] + 0.13)
        else:
            c.box("met1", head["x1"] - 0.03, head["y"] - 0.13, x + 0.16, head["y"] + 0.13)
        via(c, x, head["y"])
        reach[side][net] = min(reach[side].get(net, head["y"]), head["y"])

    def to_ring(head, left):
        if left:
            c.box("met1", RING[0], head["y"] - 0.13, head["x0"] + 0.03, head["y"] + 0.13)
        else:
            c.box("met1", head["x1"] - 0.03, head["y"] - 0.13, w - RING[0], head["y"] + 0.13)

    # LONG ROWS
    x0 = X_HEAD
    rows = stack_rows()
    ends = {"left": {}, "right": {}}
    y = Y0
    for k, (left, right, side) in enumerate(rows):
        heads = unit(c, x0, y, UNIT, NARROW)
        for end, net, head in (("left", left, heads[0]), ("right", right, heads[1])):
            ends[end].setdefault(net, []).append((k, side, head))
        y += ROW
    y_long = y - ROW + NARROW

    # SHORT ROW between the top long dummy and one more above it; rz at the edge, rs beside rcmc
    ys = y_long + 0.21
    short = []
    lc = RCMC[1]
    rs_x0 = xc - lc / 2 - HEAD - RS_GAP - RS[1] - 2 * HEAD
    for spec, x in ((RZ, X_HEAD), (RS, rs_x0)):
        wu, lu, outer, inner = spec
        yu = ys + (WIDE - wu) / 2
        left, right = unit(c, x, yu, lu, wu)
        short += [("a", outer, left), ("a", inner, right)]
        left, right = unit(c, w - x - lu - 2 * HEAD, yu, lu, wu)
        short += [("b", b_net(inner), left), ("b", b_net(outer), right)]
    left, right = unit(c, xc - lc / 2 - HEAD, ys, lc, RCMC[0])
    short += [("c", RCMC[2], left), ("c", RCMC[3], right)]
    y_top = ys + WIDE + 0.21
    heads = unit(c, x0, y_top, UNIT, NARROW)
    to_ring(heads[0], True)
    to_ring(heads[1], False)
    y_poly = y_top + NARROW

    # implants over the whole stack
    c.box("rpm", x0 - 0.2, Y0 - 0.2, w - x0 + 0.2, y_poly + 0.2)
    c.box("npc", x0 - 0.095, Y0 - 0.095, w - x0 + 0.095, y_poly + 0.095)

    # LINKS AND ENDS
    straps = {}
    for end, nets in ends.items():
        for net, items in nets.items():
            if net == "vss":
                for _, _, head in items:
                    to_ring(head, end == "left")
            elif "_" not in net:
                for _, side, head in items:
                    assert (side == "a") == (end == "left"), (net, end)
                    to_column(side, net, head)
            else:
                (k0, side, h0), (k1, _, h1) = sorted(items, key=lambda item: item[0])
                if k1 == k0 + 1:
                    c.box("met1", h0["outer"] - s_of(end) * 0.03, h0["y0"], h0["edge"] - s_of(end) * 0.055, h1["y1"])
                    continue
                assert end == "right", (net, k0, k1)
                x = h0["edge"] + TRACK[side]
                for lo, hi in straps.get(x, []):
                    assert h0["y"] > hi + 0.5 or h1["y"] < lo - 0.5, (net, lo, hi)
                straps.setdefault(x, []).append((h0["y"], h1["y"]))
                via(c, x, h0["y"])
                via(c, x, h1["y"])
                c.box("met2", x - 0.15, h0["y"] - 0.16, x + 0.15, h1["y"] + 0.16)

    # TOP LANES AND PADS
    lane_y = {net: snap(y_poly + 0.2 + LANE_GAP + 0.14 + k * LANE_PITCH) for k, net in enumerate(LANES)}
    h = round(snap(lane_y[LANES[-1]] + 0.14 + 0.25 + RING[1]), 3)
    ports = []

    def pad(net, x, width=PAD):
        c.box("met2", x - width / 2, h - PAD, x + width / 2, h)
        ports.append((net, round(snap(x), 3), round(snap(h - PAD / 2), 3), width))

    def rise(x, y0, y1):
        c.box("met2", x - LINE / 2, y0, x + LINE / 2, y1)

    def lane(net, xa, xb, y):
        c.box("met1", min(xa, xb) - 0.16, y - 0.14, max(xa, xb) + 0.16, y + 0.14)
        via(c, xa, y)
        via(c, xb, y)

    for side in "ab":
        for k, net in enumerate(COLUMN):
            net = net if side == "a" else b_net(net)
            x = column[side][net]
            bottom = reach[side].get(net)
            assert bottom is not None, net
            if k % 2 == 0:
                rise(x, bottom - 0.16, h)
                pad(net, x)
            else:
                rise(x, bottom - 0.16, lane_y[a_net(net)] + 0.16)

    # short row heads: d1 and d2 to their columns, the rest up to lanes or pads
    cms = []
    for side, net, head in short:
        x = (head["x0"] + head["x1"]) / 2
        if side in "ab" and net in column[side]:
            if net in ("d1", "d2"):
                to_column(side, net, head)
                continue
            via(c, x, head["y"])
            rise(x, head["y"] - 0.16, h)
            pad(net, x)
            lane(net, column[side][net], x, lane_y[a_net(net)])
        elif net == "cms":
            via(c, x, head["y"])
            rise(x, head["y"] - 0.16, lane_y["fbp"] + 0.16)
            cms.append(x)
        else:
            via(c, x, head["y"])
            rise(x, head["y"] - 0.16, h)
            pad(net, x)
    lane("cms", min(cms), max(cms), lane_y["fbp"])
    via(c, xc, lane_y["fbp"])
    rise(xc, lane_y["fbp"] - 0.16, h)
    pad("cms", xc)

    # common nets across the block, pads beside the centre line
    for net in LANES[1:]:
        y = lane_y[net]
        lane(net, col_a[net], col_b[net], y)
        x = xc + CENTRE_PADS[net]
        via(c, x, y)
        rise(x, y - 0.16, h)
        pad(net, x)
    x = xc + CENTRE_PADS["vss"]
    c.box("via", x - 0.075, h - 0.405, x + 0.075, h - 0.255)
    pad("vss", x, VSS_PAD)

    # GUARD RING AND IMPLANT
    ring(c, w, h)
    c.box("psdm", 0, 0, w, h)

    ports.sort(key=lambda port: port[1])
    for (n0, x0_, _, w0), (n1, x1_, _, w1) in zip(ports, ports[1:]):
        assert x1_ - x0_ >= 1.0 and x1_ - x0_ >= (w0 + w1) / 2 + 0.14, (n0, n1)
    for name in ("li", "met1", "met2", "poly", "npc"):
        index = layout.layer(*LAYERS[name])
        region = db.Region(cell.shapes(index))
        region.merge()
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)
    return cell, w, h, ports
