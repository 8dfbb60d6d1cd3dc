import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mixer_core import LAYERS, Canvas, snap  # noqa: E402

# NETS
# a side left, b side right, as mirror images. The inputs and the supplies have spines at the block's
# edges, from the outer edge inwards; every other net has a spine near its ports, over the transistor
# and resistor regions, with the b side's spine the mirror of the a side's.
A_NETS = ["inp", "fbp", "ga", "d1", "gdn", "pgn", "za", "outn"]
B_NETS = ["inn", "fbn", "gb", "d2", "gdp", "pgp", "zb", "outp"]
A_ZONE = ["inp", "vss", "vdd"]
B_ZONE = ["inn", "vss", "vdd"]
PAIRED = ["ga", "fbp", "d1", "gdn", "pgn", "za", "outn"]
CENTRAL = ["ibias", "nbias", "cm1", "cms", "cmz", "cmfb", "vcm", "hold"]
# lanes from the top of a channel, a and b on one lane. ga and gb have only their input and a quiet net
# beside them, since a wire beside them acts as part of C_f (fbp beside ga took 2% of the gain at ff_hot).
LANE_ORDER = ["inp", "ga", "cm1", "vss", "cmz", "fbp", "d1", "gdn", "pgn", "za", "outn", "vdd",
              "ibias", "nbias", "cms", "cmfb", "vcm", "hold"]
POWER = ("vdd", "vss")
PINS = ["inp", "inn", "outp", "outn", "fbp", "fbn", "vcm", "ibias", "hold", "vdd", "vss"]

# FLOOR PLAN
# regions from the top down; each region's ports face the channel named beside it
REGIONS = [
    ("caps", "bb_amp_caps", "bottom"),
    ("output", "bb_amp_output", "top"),
    ("input", "bb_amp_input", "top"),
    ("res", "bb_amp_res", "top"),
]
CHANNEL_OF = {("caps", "bottom"): "A", ("output", "top"): "A", ("input", "top"): "B", ("res", "top"): "C"}
CHANNELS = ["A", "B", "C"]

# WIRES
LANE = 0.40
LANE_POWER = 1.20
LANE_PITCH = 0.90
CHANNEL_MARGIN = 1.50
STUB = 0.40
SPINE = 0.40
SPINE_POWER = 1.60
SPINE_PITCH = 1.00
ZONE_GAP = 3.00
SPACE = 0.30
SPINE_GAP = 2.00  # between spines placed near their ports, so that long neighbours barely couple
SEARCH = 60.0


def lane_width(net):
    return LANE_POWER if net in POWER else LANE


def spine_width(net):
    return SPINE_POWER if net in POWER else SPINE


def lane_key(net):
    return A_NETS[B_NETS.index(net)] if net in B_NETS else net


def zone():
    # spine centres from the outer edge, and the zone's width
    x, at = 1.0, {}
    for net in A_ZONE:
        w = spine_width(net)
        at[net] = x + w / 2
        x += max(SPINE_PITCH, w + 0.6)
    return at, x + ZONE_GAP


def lanes_of(ports_above, ports_below):
    # lane keys in LANE_ORDER, nets only above on top and only below at the bottom, so that stubs from the
    # two sides do not cross
    above = {lane_key(p[0]) for p in ports_above}
    below = {lane_key(p[0]) for p in ports_below}
    keys = [k for k in LANE_ORDER if k in above | below]
    return sorted(keys, key=lambda k: 0 if k not in below else 2 if k not in above else 1)


def overlaps(a, b, space=SPACE):
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


class Router:
    def __init__(self, c, width):
        self.c = c
        self.width = width
        self.zone, self.zone_width = zone()
        self.lanes = []  # (net, y, x0, x1)
        self.stubs = []  # (net, x, y_pad, y_lane)
        self.central = {}

    def spines_of(self, net):
        xs = []
        if net in A_ZONE:
            xs.append(self.zone[net])
        if net in B_ZONE:
            xs.append(self.width - self.zone[A_ZONE[B_ZONE.index(net)]])
        if net in self.central:
            xs.append(self.central[net])
        return xs

    def channel(self, y_top, ports_above, ports_below):
        # lane heights below y_top, and the stubs from each port to its lane
        y = y_top - CHANNEL_MARGIN
        lane_y = {}
        for key in lanes_of(ports_above, ports_below):
            w = lane_width(key)
            y -= w / 2
            lane_y[key] = y
            y -= w / 2 + LANE_PITCH - LANE
        for net, x, y_pad, _ in ports_above + ports_below:
            self.stubs.append((net, x, y_pad, lane_y[lane_key(net)]))
        nets = {p[0] for p in ports_above + ports_below}
        for net in nets:
            xs = [p[1] for p in ports_above + ports_below if p[0] == net]
            self.lanes.append((net, lane_y[lane_key(net)], min(xs), max(xs)))
        return y - CHANNEL_MARGIN

    def stub_box(self, stub):
        _, x, y_pad, y_lane = stub
        return (x - STUB / 2, min(y_pad, y_lane) - 0.2, x + STUB / 2, max(y_pad, y_lane) + 0.2)

    def spans(self, pins):
        out = {}
        for net, y, _, _ in self.lanes:
            span = out.setdefault(net, [y, y])
            span[0], span[1] = min(span[0], y), max(span[1], y)
        for net in pins:
            if net in out:
                out[net][0] = 0.0
        return out

    def place_central(self, pins):
        # each spine near the middle of its ports, at the nearest x free of other nets' stubs and spines;
        # a b side spine at the mirror of its a side partner
        spans = self.spans(pins)
        stubs = [(s[0], self.stub_box(s)) for s in self.stubs]
        placed = []
        lo, hi = self.zone_width, self.width - self.zone_width

        def free(net, x):
            y0, y1 = spans[net]
            box = (x - SPINE / 2, y0 - 0.4, x + SPINE / 2, y1 + 0.4)
            ok = lo < x < hi and not any(other != net and overlaps(box, b) for other, b in stubs)
            return ok and not any(overlaps(box, b, SPINE_GAP) for b in placed), box

        for net in PAIRED + CENTRAL:
            pair = B_NETS[A_NETS.index(net)] if net in A_NETS else None
            if net not in spans:
                continue
            xs = sorted(s[1] for s in self.stubs if s[0] == net)
            target = xs[len(xs) // 2]
            for k in range(int(2 * SEARCH / 0.05)):
                x = snap(target + (k + 1) // 2 * 0.05 * (1 if k % 2 else -1))
                ok, box = free(net, x)
                if ok and pair:
                    ok_b, box_b = free(pair, snap(self.width - x))
                    ok = ok_b and not overlaps(box, box_b, SPINE_GAP)
                if ok:
                    self.central[net] = x
                    placed.append(box)
                    if pair:
                        self.central[pair] = snap(self.width - x)
                        placed.append(box_b)
                    break
            else:
                raise SystemExit(f"no free x for the spine of {net} within {SEARCH} um of {target:.2f}")

    def draw(self, pins):
        for net, y, x0, x1 in self.lanes:
            w = lane_width(net)
            xs = [x0, x1]
            for x in self.spines_of(net):
                xs += [x - spine_width(net) / 2, x + spine_width(net) / 2]
            self.c.box("met2", min(xs) - 0.3, y - w / 2, max(xs) + 0.3, y + w / 2)
            for x in self.spines_of(net):
                # a stub of the net that meets the spine at this lane has its own via there
                if not any(s[0] == net and s[3] == y and abs(s[1] - x) < 0.5 for s in self.stubs):
                    self.via_row(x, y, spine_width(net))
        for stub in self.stubs:
            net, x, y_pad, y_lane = stub
            self.c.box("met3", *self.stub_box(stub))
            self.c.via2(x, y_pad)
            self.c.via2(x, y_lane)
        boxes = [(s[0], self.stub_box(s)) for s in self.stubs]
        for i, (a, ba) in enumerate(boxes):
            for b, bb in boxes[i + 1:]:
                if a != b and overlaps(ba, bb):
                    raise SystemExit(f"stubs {a} and {b} meet near x = {ba[0]:.2f}")
        for net, (y0, y1) in self.spans(pins).items():
            for x in self.spines_of(net):
                w = spine_width(net)
                self.c.box("met3", x - w / 2, y0 - 0.4, x + w / 2, y1 + 0.4)

    def via_row(self, x, y, w):
        count = max(1, int((w - 0.2) / 0.4) + 1)
        for k in range(count):
            self.c.via2(x + (k - (count - 1) / 2) * 0.4, y)


def build(parts=None):
    import importlib

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bb_amp")
    c = Canvas(layout, top)
    drawn = []
    for name, module, face in REGIONS:
        if parts and name not in parts:
            continue
        cell, w, h, ports = importlib.import_module(module).draw(layout)
        drawn.append((name, cell, w, h, ports, face))
    _, zone_width = zone()
    width = snap(max(d[2] for d in drawn) + 2 * zone_width)
    x_mid = width / 2

    # regions from the bottom up, each channel sized by its lanes
    above_channel = {"res": "C", "input": "B", "output": "A"}
    sizes = {k: 0.0 for k in CHANNELS}
    for _ in range(2):
        y = 0.0
        placed = {}
        for name, cell, w, h, ports, face in reversed(drawn):
            placed[name] = (snap(x_mid - w / 2), y, w, h, ports, face, cell)
            y = snap(y + h + sizes.get(above_channel.get(name), 0.0))
        channel_ports = {k: ([], []) for k in CHANNELS}
        for name, (x0, y0, w, h, ports, face, cell) in placed.items():
            k = CHANNEL_OF[(name, face)]
            moved = [(net, snap(x0 + x), snap(y0 + yp), pw) for net, x, yp, pw in ports]
            channel_ports[k][0 if face == "bottom" else 1].extend(moved)
        for k in CHANNELS:
            n = len(lanes_of(*channel_ports[k]))
            sizes[k] = snap(2 * CHANNEL_MARGIN + (n + 2) * LANE_PITCH + 2 * LANE_POWER)
    for name, (x0, y0, w, h, ports, face, cell) in placed.items():
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x0, y0))))

    router = Router(c, width)
    for k in CHANNELS:
        above, below = channel_ports[k]
        if not (above or below):
            continue
        y_top = min(p[2] for p in above) - 0.3 if above else max(p[2] for p in below) + 0.3 + sizes[k]
        router.channel(y_top, above, below)
    # a part drawn alone labels every net, for its own check
    pins = PINS if not parts else sorted({lane[0] for lane in router.lanes})
    router.place_central(pins)
    router.draw(pins)

    # pins at the bottom edge, on the spine nearest the left
    label = layout.layer(*LABELS_MET3)
    spans = router.spans(pins)
    for net in pins:
        if net in spans:
            x = min(router.spines_of(net))
            top.shapes(label).insert(db.DText(net, x, spans[net][0] + 0.3))
    top.flatten(True)
    for name in ("met1", "met2", "met3", "met4", "li", "poly", "diff", "tap", "nwell", "nsdm", "psdm", "npc",
                 "rpm", "lvtn", "capm", "polyres"):
        index = layout.layer(*LAYERS[name])
        region = db.Region(top.shapes(index))
        region.merge()
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    return layout, top


LABELS_MET3 = (70, 5)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bb_amp.gds"
    parts = sys.argv[2].split(",") if len(sys.argv) > 2 else None
    layout, top = build(parts)
    if parts:
        top.name = "dev_" + "_".join(parts)
    layout.write(out)
    box = top.dbbox()
    print(f"{out}: {box.width():.3f} x {box.height():.3f} um")


if __name__ == "__main__":
    main()
