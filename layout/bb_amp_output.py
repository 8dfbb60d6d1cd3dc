import klayout.db as db

from mixer_core import CUT, CUT_PITCH, LAYERS, LINE, MCON_PITCH, SD, VIA_PITCH, Canvas, sd_contacts, snap

# DEVICES
# width a finger, length and fingers, as in cells/bb_amp.spice
DEVICES = {
    "xdrvn": ("nfet_01v8_lvt", 5.0, 0.3, 25),
    "xsrcn": ("pfet_01v8", 5.0, 0.5, 32),
    "xsinkn": ("nfet_01v8_lvt", 10.0, 0.5, 4),
    "xnbsrc": ("pfet_01v8", 5.0, 0.5, 1),
    "xnbdiode": ("nfet_01v8_lvt", 5.0, 0.3, 1),
    "xcmtail": ("pfet_01v8", 5.0, 0.5, 2),
    "xcmsense": ("pfet_01v8_lvt", 10.0, 1.0, 4),
    "xcmref": ("pfet_01v8_lvt", 10.0, 1.0, 4),
    "xcmdiode": ("nfet_01v8", 8.0, 1.0, 2),
    "xcmmirror": ("nfet_01v8", 8.0, 1.0, 2),
}
# pairs drawn in one diffusion or one pattern
assert DEVICES["xcmsense"] == DEVICES["xcmref"]
assert DEVICES["xcmdiode"] == DEVICES["xcmmirror"]
assert DEVICES["xnbsrc"][1:3] == DEVICES["xcmtail"][1:3]

# RULES
ENDCAP = 0.13
BAR = (0.13, 0.50)
BAR_CUT = (0.25, 0.42)
NPC = (0.15, 0.52)
TAP = 0.40
WELL_ENC = 0.18
WELL_GAP = 1.32
IMPLANT = 0.125
LVTN = 0.18
RISER_PITCH = 0.48
PAD = 0.6

# FLOOR PLAN
# x from the centre line, y from the bottom edge; the p side is the mirror image of the n side
RING = (0.15, 0.55)
RAIL = 1.15
SIDE_RAIL = 1.0
Y_NTOP = 12.0
Y_PBOT = 13.1
DRV_SHIFT = 1.5
SINK_GAP = 0.8
EDGE_MARGIN = 4.6
LANE = (12.15, 12.45)
BOTTOM_LANE = (1.535, 1.835)
CMT_STRAP = (14.1, 17.6)
CMD_STRAP = (18.6, 22.6)
OUT_BAND = (9.6, 15.4)
SINK_BAND_TOP = 11.85
VCM_JOG = (23.85, 24.15)
IBIAS_LANE = (24.35, 24.65)
VDD_RAIL = (24.85, 26.05)
HEIGHT = 26.85
VDD_PAD_X = 25.0
VDD_PAD_W = 4.0
VSS_PAD_W = 0.8


class Both(Canvas):
    # draws every box and its mirror image about x = 0
    def box(self, layer, x0, y0, x1, y1):
        super().box(layer, x0, y0, x1, y1)
        super().box(layer, -x0, y0, -x1, y1)


def pitch(l):
    return SD + l


# DEVICE PARTS
def fingers(c, x0, y0, w, l, n):
    # diffusion with n poly fingers and contacts on every strip; returns strip and finger centres, mcon spans
    width = n * pitch(l) + SD
    c.box("diff", x0, y0, x0 + width, y0 + w)
    xs = [x0 + SD / 2 + j * pitch(l) for j in range(n + 1)]
    xf = [x0 + SD + l / 2 + j * pitch(l) for j in range(n)]
    for x in xf:
        c.box("poly", x - l / 2, y0 - ENDCAP, x + l / 2, y0 + w + ENDCAP)
    spans = [sd_contacts(c, x, y0, y0 + w) for x in xs]
    return xs, xf, spans


def side(y0, w, up):
    # edge of the diffusion on that side and the function that steps away from it
    edge = y0 + w if up > 0 else y0

    def Y(v):
        return edge + up * v

    return Y


def bar(c, Y, xa, xb, cuts, li):
    # poly bar over fingers from xa to xb with a contact on each x of cuts, li over it from li[0] to li[1]
    c.box("poly", xa, Y(BAR[0]), xb, Y(BAR[1]))
    for x in cuts:
        c.box("licon", x - CUT / 2, Y(BAR_CUT[0]), x + CUT / 2, Y(BAR_CUT[1]))
    c.box("npc", min(cuts) - 0.185, Y(NPC[0]), max(cuts) + 0.185, Y(NPC[1]))
    c.box("li", li[0], Y(BAR_CUT[0]), li[1], Y(BAR_CUT[1]))


def gate_bar(c, Y, xf, l, extend=None):
    # bar over the fingers at xf; extend is the far end of an li exit
    xa, xb = min(xf) - l / 2, max(xf) + l / 2
    li = [min(xf) - 0.165, max(xf) + 0.165]
    if extend is not None:
        li = [min(li[0], extend - 0.165), max(li[1], extend + 0.165)]
    bar(c, Y, xa, xb, xf, li)


def tie(c, Y, xf, l, xs):
    # dummy finger at xf tied on li to the strip at xs
    c.box("poly", xf - l / 2, Y(BAR[0]), xf + l / 2, Y(BAR[1]))
    c.box("licon", xf - CUT / 2, Y(BAR_CUT[0]), xf + CUT / 2, Y(BAR_CUT[1]))
    c.box("npc", xf - 0.185, Y(NPC[0]), xf + 0.185, Y(NPC[1]))
    lo, hi = sorted((xf, xs))
    c.box("li", lo - 0.165 if lo == xf else lo - 0.085, Y(BAR_CUT[0]), hi + 0.165 if hi == xf else hi + 0.085,
          Y(BAR_CUT[1]))
    c.box("li", xs - 0.085, Y(-0.2), xs + 0.085, Y(BAR_CUT[1]))


def strip_tie(c, Y, xs):
    # li from a strip down or up to its bar contact
    c.box("li", xs - 0.085, Y(-0.2), xs + 0.085, Y(BAR_CUT[1]))


def line(c, x, y0, y1, width=LINE):
    c.box("met1", x - width / 2, y0, x + width / 2, y1)


def vias(c, x, y0, y1):
    # via1 column on a strip between y0 and y1
    c.cuts_column("via", x, y0, y1, VIA_PITCH, size=0.15, margin=0.055)


def via_array(c, x0, y0, x1, y1):
    span = y1 - y0 - 0.11
    rows = max(1, int((span - 0.15) / VIA_PITCH + 1e-6) + 1)
    start = y0 + (y1 - y0 - ((rows - 1) * VIA_PITCH + 0.15)) / 2
    for k in range(rows):
        y = start + k * VIA_PITCH
        c.cuts_row("via", y + 0.075, x0, x1, VIA_PITCH, size=0.15, margin=0.055)


def via1(c, x, y):
    c.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    c.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    c.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def contact(c, x, y):
    # mcon on an li exit, met1 over it
    c.box("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    c.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    c.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def bar_y(Y):
    return (Y(BAR_CUT[0]) + Y(BAR_CUT[1])) / 2


def implant(c, kind, x0, y0, x1, y1):
    c.box("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)


def lvtn(c, xf, l, y0, w):
    c.box("lvtn", min(xf) - l / 2 - LVTN, y0 - LVTN, max(xf) + l / 2 + LVTN, y0 + w + LVTN)


def tap_column(c, kind, x0, y0, x1, y1):
    # vertical tap with licon, li, mcon and met1
    c.box("tap", x0, y0, x1, y1)
    implant(c, kind, x0, y0, x1, y1)
    xc = (x0 + x1) / 2
    l0, l1 = c.cuts_column("licon", xc, y0, y1, CUT_PITCH, margin=0.12)
    c.box("li", xc - 0.085, l0 - 0.09, xc + 0.085, l1 + 0.09)
    m0, m1 = c.cuts_column("mcon", xc, l0 - 0.09, l1 + 0.09, MCON_PITCH)
    line(c, xc, m0 - 0.06, m1 + 0.06)


# OUTPUT STAGE, n side (drawn with its mirror)
def draw_side(c, x_src, tap_y, x_mirror):
    _, w, l, nf = DEVICES["xsrcn"]
    y0 = Y_PBOT
    xs, xf, spans = fingers(c, x_src, y0, w, l, nf + 2)
    src_right = xs[-1] + SD / 2
    top = side(y0, w, 1)
    bottom = side(y0, w, -1)
    x_pgn = x_src - 0.55
    gate_bar(c, top, xf[1:-1], l, extend=x_pgn)
    tie(c, bottom, xf[0], l, xs[0])
    tie(c, bottom, xf[-1], l, xs[-1])
    implant(c, "p", x_src, y0, src_right, y0 + w)
    for j, x in enumerate(xs):
        m0, m1 = spans[j]
        if j % 2 == 1 or j in (0, len(xs) - 1):
            line(c, x, m0 - 0.06, tap_y[1])
        else:
            line(c, x, m0 - 0.06, m1 + 0.06)
            vias(c, x, max(m0, y0 + 0.2), OUT_BAND[1] - 0.05)
    contact(c, x_pgn, bar_y(top))

    # driver under the source, dummy at its source end
    _, wd, ld, nd = DEVICES["xdrvn"]
    x_drv = x_src + DRV_SHIFT
    yd = Y_NTOP - wd
    xs_d, xf_d, spans_d = fingers(c, x_drv, yd, wd, ld, nd + 1)
    drv_top = side(yd, wd, 1)
    drv_bottom = side(yd, wd, -1)
    x_gdn = x_src - 1.6
    gate_bar(c, drv_bottom, xf_d[1:], ld, extend=x_gdn)
    tie(c, drv_top, xf_d[0], ld, xs_d[0])
    implant(c, "n", x_drv, yd, xs_d[-1] + SD / 2, Y_NTOP)
    lvtn(c, xf_d, ld, yd, wd)
    for j, x in enumerate(xs_d):
        m0, m1 = spans_d[j]
        if j % 2 == 1 or j == 0:
            line(c, x, RAIL - 0.2, m1 + 0.06)
        else:
            line(c, x, m0 - 0.06, m1 + 0.06)
            vias(c, x, OUT_BAND[0] + 0.1, SINK_BAND_TOP - 0.05)
    contact(c, x_gdn, bar_y(drv_bottom))
    line(c, x_gdn, bar_y(drv_bottom) - 0.16, HEIGHT - 0.14)
    line(c, x_pgn, bar_y(top) - 0.16, HEIGHT - 0.14)

    # sink, dummies on both ends
    _, ws, ls, ns = DEVICES["xsinkn"]
    x_sink = x_mirror - SINK_GAP - (ns + 2) * pitch(ls) - SD
    ys = Y_NTOP - ws
    xs_s, xf_s, spans_s = fingers(c, x_sink, ys, ws, ls, ns + 2)
    sink_top = side(ys, ws, 1)
    sink_bottom = side(ys, ws, -1)
    x_cmfb = xs_s[-1] + 0.55
    gate_bar(c, sink_bottom, xf_s[1:-1], ls, extend=x_cmfb)
    tie(c, sink_top, xf_s[0], ls, xs_s[0])
    tie(c, sink_top, xf_s[-1], ls, xs_s[-1])
    implant(c, "n", x_sink, ys, xs_s[-1] + SD / 2, Y_NTOP)
    lvtn(c, xf_s, ls, ys, ws)
    for j, x in enumerate(xs_s):
        m0, m1 = spans_s[j]
        if j in (2, 4):
            line(c, x, m0 - 0.06, m1 + 0.06)
            vias(c, x, OUT_BAND[0] + 0.1, SINK_BAND_TOP - 0.05)
        else:
            line(c, x, RAIL - 0.2, m1 + 0.06)
    contact(c, x_cmfb, bar_y(sink_bottom))
    via1(c, x_cmfb, bar_y(sink_bottom))

    # outn plane, riser and pad
    x_out = (x_src - EDGE_MARGIN + 1.3, x_src - EDGE_MARGIN + 2.4)
    c.box("met2", x_out[0], OUT_BAND[0], src_right - 0.65, OUT_BAND[1])
    c.box("met2", src_right - 0.65, OUT_BAND[0], xs_s[4] + 0.3, SINK_BAND_TOP)
    c.box("met2", x_out[0], OUT_BAND[0], x_out[1], HEIGHT - PAD)
    return {"outn": (x_out[0] + x_out[1]) / 2, "gdn": x_gdn, "pgn": x_pgn, "cmfb": x_cmfb}


# COMMON-MODE FEEDBACK PAIR
# strips from the left: dummy, sense, ref, ref, sense, dummy; sources on cmt
PAIR_NETS = ["cmt", "cmt", "cmd", "cmt", "cmfb", "cmt", "cmfb", "cmt", "cmd", "cmt", "cmt"]
PAIR_GATES = [None, "cms", "cms", "vcm", "vcm", "vcm", "vcm", "cms", "cms", None]


def draw_pair(c):
    _, w, l, _ = DEVICES["xcmsense"]
    n = len(PAIR_GATES)
    x0 = -(n * pitch(l) + SD) / 2
    y0 = Y_PBOT
    xs, xf, spans = fingers(c, x0, y0, w, l, n)
    top = side(y0, w, 1)
    bottom = side(y0, w, -1)
    a = [x for x, g in zip(xf, PAIR_GATES) if g == "cms"]
    b = [x for x, g in zip(xf, PAIR_GATES) if g == "vcm"]
    for group in (a[:2], a[2:]):
        c.box("poly", min(group) - l / 2, top(BAR[0]), max(group) + l / 2, top(BAR[1]))
        for x in group:
            c.box("licon", x - CUT / 2, top(BAR_CUT[0]), x + CUT / 2, top(BAR_CUT[1]))
        c.box("npc", min(group) - 0.185, top(NPC[0]), max(group) + 0.185, top(NPC[1]))
    c.box("li", min(a) - 0.165, top(BAR_CUT[0]), max(a) + 0.165, top(BAR_CUT[1]))
    x_tap = (xs[-1] + SD / 2 + 0.3, xs[-1] + SD / 2 + 0.3 + TAP)
    x_vcm = -(x_tap[1] + WELL_ENC + WELL_GAP) + 0.17 + 2 * RISER_PITCH
    gate_bar(c, bottom, b, l, extend=x_vcm)
    tie(c, top, xf[0], l, xs[0])
    tie(c, top, xf[-1], l, xs[-1])
    c.box("psdm", x0 - IMPLANT, y0 - IMPLANT, -x0 + IMPLANT, y0 + w + IMPLANT)
    lvtn(c, xf, l, y0, w)
    for j, (x, net) in enumerate(zip(xs, PAIR_NETS)):
        m0, m1 = spans[j]
        if net == "cmt":
            line(c, x, m0 - 0.06, m1 + 0.06)
            vias(c, x, CMT_STRAP[0], CMT_STRAP[1])
        else:
            # down to the strips of the mirror pair below
            line(c, x, Y_NTOP - 0.3, m1 + 0.06)
            if net == "cmd":
                vias(c, x, CMD_STRAP[0], CMD_STRAP[1])
    cmd = [x for x, net in zip(xs, PAIR_NETS) if net == "cmd"]
    c.box("met2", min(cmd) - 0.16, CMD_STRAP[0], max(cmd) + 0.16, CMD_STRAP[1])
    # cmt taps of the well
    for sgn in (-1, 1):
        xa, xb = sorted((sgn * x_tap[0], sgn * x_tap[1]))
        tap_column(c, "n", xa, y0, xb, y0 + w)
        vias(c, (xa + xb) / 2, CMT_STRAP[0], CMT_STRAP[1])
    well = x_tap[1] + WELL_ENC
    c.box("nwell", -well, y0 - WELL_ENC, well, y0 + w + WELL_ENC)

    # cms on met1 over the top bar, vcm on li under the strips
    y_cms = bar_y(top)
    c.box("mcon", a[-1] - 0.085, y_cms - 0.085, a[-1] + 0.085, y_cms + 0.085)
    x_cms = xs[-1]
    c.box("met1", a[-1] - 0.13, y_cms - 0.16, x_cms + 0.13, y_cms + 0.16)
    line(c, x_cms, y_cms - 0.16, HEIGHT - 0.14)
    y_vcm = bar_y(bottom)
    contact(c, x_vcm, y_vcm)
    line(c, x_vcm, y_vcm - 0.16, VCM_JOG[1])
    c.box("met1", x_vcm - 0.13, VCM_JOG[0], xs[0] + 0.13, VCM_JOG[1])
    line(c, xs[0], VCM_JOG[0], HEIGHT - 0.14)
    return {"xs": xs, "well": well, "cms": x_cms, "vcm": xs[0]}


# CURRENT MIRROR AND NBIAS DIODE
def draw_mirror(c, x_pair):
    # diode and mirror as A B | B A about the centre line, on the strips of the pair above
    _, w, l, _ = DEVICES["xcmdiode"]
    y0 = Y_NTOP - w
    x0 = x_pair - SD / 2
    xs, xf, spans = fingers(c, x0, y0, w, l, 2)
    bottom = side(y0, w, -1)
    bar(c, bottom, xf[0] - l / 2, xf[1] + l / 2, xf, (xs[0] - 0.085, xf[1] + 0.165))
    strip_tie(c, bottom, xs[0])
    implant(c, "n", x0, y0, xs[-1] + SD / 2, Y_NTOP)
    # cmd, vss, cmfb
    m0, m1 = spans[0]
    line(c, xs[0], m0 - 0.06, Y_PBOT + 0.3)
    m0, m1 = spans[1]
    line(c, xs[1], RAIL - 0.2, m1 + 0.06)
    m0, m1 = spans[2]
    line(c, xs[2], BOTTOM_LANE[0] - 0.02, Y_PBOT + 0.3)
    via1(c, xs[2], (BOTTOM_LANE[0] + BOTTOM_LANE[1]) / 2)
    return x0


def draw_nbdiode(c):
    _, w, l, _ = DEVICES["xnbdiode"]
    y0 = Y_NTOP - w
    x0 = -(pitch(l) + SD) / 2
    xs, xf, spans = fingers(c, x0, y0, w, l, 1)
    bottom = side(y0, w, -1)
    # contact moved towards the drain, which the gate is tied to
    xcut = xf[0] - 0.2
    bar(c, bottom, x0, xf[0] + l / 2, [xcut], (xs[0] - 0.085, xcut + 0.165))
    strip_tie(c, bottom, xs[0])
    implant(c, "n", x0, y0, xs[-1] + SD / 2, Y_NTOP)
    lvtn(c, xf, l, y0, w)
    m0, m1 = spans[0]
    line(c, xs[0], m0 - 0.06, LANE[1] + 0.01)
    via1(c, xs[0], (LANE[0] + LANE[1]) / 2)
    m0, m1 = spans[1]
    line(c, xs[1], RAIL - 0.2, m1 + 0.06)
    return xs


# TAIL AND NBIAS SOURCE
def draw_pieces(c, gap, tap_y):
    # two fingers each side of the CMFB well: nbias source and tail on the left, tail and a dummy on the right
    _, w, l, _ = DEVICES["xcmtail"]
    y0 = Y_PBOT
    x_right = gap - WELL_ENC
    x0 = x_right - 2 * pitch(l) - SD
    top = side(y0, w, 1)
    bottom = side(y0, w, -1)
    x_ib = gap + 0.17

    # nbias, vdd, cmt
    xs, xf, spans = fingers(c, x0, y0, w, l, 2)
    gate_bar(c, top, xf, l, extend=x_ib)
    m0, m1 = spans[0]
    line(c, xs[0], LANE[0] - 0.01, m1 + 0.06)
    via1(c, xs[0], (LANE[0] + LANE[1]) / 2)
    m0, m1 = spans[1]
    line(c, xs[1], m0 - 0.06, tap_y[1])
    m0, m1 = spans[2]
    line(c, xs[2], m0 - 0.06, m1 + 0.06)
    vias(c, xs[2], CMT_STRAP[0], CMT_STRAP[1])

    # mirror image: cmt, vdd, vdd with the outer finger a dummy on vdd
    xs_r, xf_r, spans_r = fingers(c, -x_right, y0, w, l, 2)
    gate_bar(c, top, xf_r[:1], l, extend=-x_ib)
    tie(c, bottom, xf_r[1], l, xs_r[2])
    m0, m1 = spans_r[0]
    line(c, xs_r[0], m0 - 0.06, m1 + 0.06)
    vias(c, xs_r[0], CMT_STRAP[0], CMT_STRAP[1])
    for j in (1, 2):
        m0, m1 = spans_r[j]
        line(c, xs_r[j], m0 - 0.06, tap_y[1])

    # ibias up to its lane on both sides
    for x in (x_ib, -x_ib):
        contact(c, x, bar_y(top))
        line(c, x, bar_y(top) - 0.16, IBIAS_LANE[1] + 0.01)
        via1(c, x, (IBIAS_LANE[0] + IBIAS_LANE[1]) / 2)
    return {"x0": x0, "x_right": x_right, "xs": xs, "ib": x_ib}


# REGION
def draw(layout):
    """returns (cell, width, height, ports)"""
    cell = layout.create_cell("bb_amp_output")
    c = Canvas(layout, cell)
    both = Both(layout, cell)

    pair = draw_pair(c)
    gap = -(pair["well"] + WELL_GAP)
    tap_y = (Y_PBOT + 5.8, Y_PBOT + 6.2)
    pieces = draw_pieces(c, gap, tap_y)
    x_src = pieces["x0"] - 0.42 - (DEVICES["xsrcn"][3] + 2) * pitch(DEVICES["xsrcn"][2]) - SD
    half = -(x_src - EDGE_MARGIN)
    # the mirror's drain strips continue the pair's cmd strips
    x_mirror = draw_mirror(both, pair["xs"][PAIR_NETS.index("cmd")])
    s = draw_side(both, x_src, tap_y, x_mirror)
    nb = draw_nbdiode(c)

    # n-wells, implants and taps of the vdd side
    tap_right = pieces["xs"][1] + 0.23
    both.box("nwell", x_src - WELL_ENC, Y_PBOT - WELL_ENC, gap, tap_y[1] + WELL_ENC)
    both.box("psdm", x_src - IMPLANT, Y_PBOT - IMPLANT, pieces["x_right"] + IMPLANT, Y_PBOT + 5.0 + IMPLANT)
    both.tap_strip("n", x_src, tap_y[0], tap_right, tap_y[1])
    both.box("met1", x_src, tap_y[0], tap_right, VDD_RAIL[1])
    via_array(both, x_src + 0.2, VDD_RAIL[0], tap_right - 0.2, VDD_RAIL[1])

    # lanes
    x_nb = gap + 0.17 + RISER_PITCH
    c.box("met2", pieces["xs"][0] - 0.16, LANE[0], nb[0] + 0.16, LANE[1])
    via1(c, x_nb, (LANE[0] + LANE[1]) / 2)
    line(c, x_nb, LANE[0], HEIGHT - 0.14)
    x_fb = -x_nb
    c.box("met2", 1.3 - 0.16, LANE[0], x_fb + 0.16, LANE[1])
    via1(c, 1.3, (LANE[0] + LANE[1]) / 2)
    via1(c, x_fb, (LANE[0] + LANE[1]) / 2)
    line(c, x_fb, LANE[0], HEIGHT - 0.14)
    c.box("met2", s["cmfb"] - 0.16, BOTTOM_LANE[0], -s["cmfb"] + 0.16, BOTTOM_LANE[1])
    c.box("met2", -(-pieces["xs"][2] + 0.16), CMT_STRAP[0], -pieces["xs"][2] + 0.16, CMT_STRAP[1])
    c.box("met2", pieces["ib"] - 0.2, IBIAS_LANE[0], -pieces["ib"] + 0.2, IBIAS_LANE[1])
    via1(c, 0.0, (IBIAS_LANE[0] + IBIAS_LANE[1]) / 2)
    line(c, 0.0, IBIAS_LANE[0], HEIGHT - 0.14)
    c.box("met2", x_src, VDD_RAIL[0], -x_src, VDD_RAIL[1])

    # vss ring, met1 on the sides and the bottom, li alone at the top where the risers cross
    x_ring = half - RING[0]
    y_top = (HEIGHT - 1.05, HEIGHT - 0.65)
    for x0, x1 in ((-x_ring, -x_ring + TAP), (x_ring - TAP, x_ring)):
        c.box("tap", x0, RING[0], x1, y_top[1])
        c.box("psdm", x0 - IMPLANT, RING[0] - IMPLANT, x1 + IMPLANT, y_top[1] + IMPLANT)
        xc = (x0 + x1) / 2
        l0, l1 = c.cuts_column("licon", xc, RING[1], y_top[0], CUT_PITCH)
        c.box("li", x0, RING[0], x1, y_top[1])
        c.cuts_column("mcon", xc, RING[1] + 0.1, y_top[0] - 0.1, MCON_PITCH)
    for y0, y1 in (RING, y_top):
        c.box("tap", -x_ring, y0, x_ring, y1)
        c.box("psdm", -x_ring - IMPLANT, y0 - IMPLANT, x_ring + IMPLANT, y1 + IMPLANT)
        c.cuts_row("licon", (y0 + y1) / 2, -x_ring + TAP, x_ring - TAP, CUT_PITCH)
        c.box("li", -x_ring, y0, x_ring, y1)
    c.cuts_row("mcon", (RING[0] + RING[1]) / 2, -x_ring + TAP, x_ring - TAP, MCON_PITCH)
    c.box("met1", -x_ring, RING[0], x_ring, RAIL)
    both.box("met1", -x_ring, RING[0], -x_ring + SIDE_RAIL, HEIGHT - 0.1)

    # pads
    ports = []
    y_pad = HEIGHT - PAD / 2

    def pad(net, x, w=PAD, via=True):
        # via=False where met2 itself comes up to the pad
        c.box("met2", x - w / 2, HEIGHT - PAD, x + w / 2, HEIGHT)
        if via:
            count = int((w - 0.3) / VIA_PITCH) + 1
            for k in range(count):
                xv = x + (k - (count - 1) / 2) * VIA_PITCH
                c.box("via", xv - 0.075, y_pad - 0.075, xv + 0.075, y_pad + 0.075)
                c.box("met1", xv - 0.13, y_pad - 0.16, xv + 0.13, y_pad + 0.16)
        ports.append((net, x, y_pad, w))

    x_vss = -x_ring + SIDE_RAIL / 2
    pad("vss", x_vss, VSS_PAD_W)
    pad("outn", s["outn"], via=False)
    pad("gdn", s["gdn"])
    pad("pgn", s["pgn"])
    pad("vdd", -VDD_PAD_X, VDD_PAD_W, via=False)
    pad("nbias", x_nb)
    pad("vcm", pair["vcm"])
    pad("ibias", 0.0)
    pad("cms", pair["cms"])
    pad("cmfb", x_fb)
    pad("vdd", VDD_PAD_X, VDD_PAD_W, via=False)
    pad("pgp", -s["pgn"])
    pad("gdp", -s["gdn"])
    pad("outp", -s["outn"], via=False)
    pad("vss", -x_vss, VSS_PAD_W)
    for x in (-VDD_PAD_X, VDD_PAD_X):
        c.box("met2", x - VDD_PAD_W / 2, VDD_RAIL[1], x + VDD_PAD_W / 2, HEIGHT - PAD)

    # merged layers, then the whole cell moved to x >= 0
    for name in ("nwell", "diff", "tap", "poly", "li", "met1", "met2", "nsdm", "psdm", "npc", "lvtn"):
        index = layout.layer(*LAYERS[name])
        region = db.Region(cell.shapes(index))
        region.merge()
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)
    width = snap(2 * half)
    cell.transform(db.DTrans(db.DVector(half, 0)))
    ports = [(net, snap(x + half), snap(y), w) for net, x, y, w in ports]
    return cell, width, HEIGHT, ports
