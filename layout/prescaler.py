# Prescaler layout: kit PCells placed and wired by explicit paths. Run by `make layout`.
import os
import sys

import pya

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "text": (63, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2)}
LABEL = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUT = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}

# grid: HBT columns 7 um apart, as the PCell with its substrate ring is 6.7 um wide
TRACK = 0.55            # M3 tracks 0.3 wide with 0.29 via pads
STUB = 0.29             # M2 stub width
ROW = 7.6               # HBT row to row


class Drawing:
    """The top cell and the kit PCell variants placed in it. Wires carry their net's name for the reader."""

    def __init__(self, top):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.variants = {}

    def index(self, layer):
        return self.layout.layer(*LAYERS[layer])

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.index(layer)).insert(box)
        return box

    def text(self, string, x, y, size=1.0):
        text = pya.DText(string, pya.DTrans(x, y), size, 0)
        text.halign = pya.HAlign.HAlignCenter
        self.top.shapes(self.index("text")).insert(text)

    def place(self, pcell, params, x, y, rotation=0, mirror=False):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(pcell, "SG13_dev", params)
        device = self.variants[key]
        self.top.insert(pya.DCellInstArray(device.cell_index(), pya.DCplxTrans(1.0, rotation, mirror, x, y)))

    def via(self, lower, upper, x, y, net, columns=1, rows=1, pads=None):
        """Single cuts from metal lower to metal upper, 0.05 um enclosure on every metal in pads."""
        first, last = METALS.index(lower), METALS.index(upper)
        half_x = 0.095 + (columns - 1) * 0.205
        half_y = 0.095 + (rows - 1) * 0.205
        for level in range(first, last):
            for column in range(columns):
                for row in range(rows):
                    cx = x - half_x + 0.095 + column * 0.41
                    cy = y - half_y + 0.095 + row * 0.41
                    self.rect(CUT[METALS[level]], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        for level in range(first, last + 1):
            metal = METALS[level]
            # a pad between two cuts carries no wire, so it is grown to the minimum area
            grow = 0.055 if first < level < last and columns == rows == 1 else 0.0
            if pads is None or metal in pads:
                self.rect(metal, x - half_x - 0.05 - grow, y - half_y - 0.05 - grow,
                          x + half_x + 0.05 + grow, y + half_y + 0.05 + grow, net)

    def port(self, metal, name, x, y):
        self.top.shapes(self.layout.layer(*LABEL[metal])).insert(pya.DText(name, x, y))
        self.top.shapes(self.layout.layer(*PIN[metal])).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


class Tracks:
    """Horizontal M3 tracks of one channel, each drawn over the span of what lands on it."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.spans = {}

    def land(self, net, x, y, group=None):
        key = (net, round(y, 3), group)
        left, right = self.spans.get(key, (x, x))
        self.spans[key] = (min(left, x), max(right, x))

    def draw(self):
        for (net, y, group), (left, right) in self.spans.items():
            middle = (left + right) / 2
            left, right = min(left, middle - 0.1), max(right, middle + 0.1)
            self.drawing.rect("m3", left - 0.15, y - 0.15, right + 0.15, y + 0.15, net)
        self.spans = {}


def bridge_implant(drawing, xs, y):
    """pSD between ring neighbours closer than the implant spacing, so their rings share one region."""
    xs = sorted(xs)
    for left, right in zip(xs, xs[1:]):
        if right - left < 7.05:
            drawing.rect("psd", left + 3.3, y - 3.33, right - 3.3, y + 3.78)


class Npn:
    """npn13G2 with one emitter, collector bar on top, base bar below, emitter on M2."""

    def __init__(self, drawing, x, y, c, b, e, sub="vss"):
        self.d, self.x, self.y, self.c, self.b, self.e = drawing, x, y, c, b, e
        drawing.place("npn13G2", {"Nx": 1}, x, y)
        # substrate ring contacted along its lower side
        for i in range(-7, 8):
            cx = x + i * 0.4
            drawing.rect("cont", cx - 0.08, y - 2.96, cx + 0.08, y - 2.80)
        drawing.rect("m1", x - 3.1, y - 3.08, x + 3.1, y - 2.68, sub)

    def collector_up(self, top, dx=0.0, tracks=None):
        """Collector up on an M2 stub to y = top, landing on a track if tracks is given."""
        px, py = self.x + dx, self.y + 1.13
        self.d.rect("via1", px - 0.095, py - 0.095, px + 0.095, py + 0.095)
        stub(self.d, px, py - 0.1, top, self.c, tracks)

    def base_down(self, bottom, dx=0.0, tracks=None):
        px, py = self.x + dx, self.y - 1.14
        self.d.rect("via1", px - 0.095, py - 0.095, px + 0.095, py + 0.095)
        stub(self.d, px, py + 0.1, bottom, self.b, tracks)

    def emitter_to(self, end, dx=0.0, tracks=None):
        stub(self.d, self.x + dx, self.y, end, self.e, tracks)

    def collector_pad(self, dx=0.0):
        """Via1 on the collector bar, for an M2 wire that arrives from elsewhere."""
        px, py = self.x + dx, self.y + 1.13
        self.d.rect("via1", px - 0.095, py - 0.095, px + 0.095, py + 0.095)
        self.d.rect("m2", px - 0.145, py - 0.1, px + 0.145, py + 0.1, self.c)
        return px, py


def stub(drawing, x, y_from, y_to, net, tracks=None):
    """Vertical M2 from y_from to y_to, with a via onto an M3 track at y_to if tracks is given."""
    low, high = min(y_from, y_to), max(y_from, y_to)
    if tracks is not None:
        low, high = min(low, y_to - 0.145), max(high, y_to + 0.145)
    drawing.rect("m2", x - STUB / 2, low, x + STUB / 2, high, net)
    if tracks is not None:
        drawing.via("m2", "m3", x, y_to, net)
        tracks.land(net, x, y_to)


def jog(drawing, x, y_from, y_to, net, tracks):
    """Vertical M4 between two M3 tracks of one net."""
    drawing.rect("m4", x - 0.15, min(y_from, y_to) - 0.145, x + 0.15, max(y_from, y_to) + 0.145, net)
    for y in (y_from, y_to):
        drawing.via("m3", "m4", x, y, net)
        tracks.land(net, x, y)


class Mos:
    """A kit MOS of ng fingers, sources on even stripes, drains on odd, gate joined above."""

    def __init__(self, drawing, kind, x, y, fingers, width, length, d, g, s, flip=False):
        """Unflipped, the device spans y to y + width with its gate bar above; flipped, y - width to y
        with the gate bar below."""
        self.dw, self.x, self.y, self.n, self.w, self.l = drawing, x, y, fingers, width, length
        self.dn, self.g, self.s = d, g, s
        params = {"w": f"{width * fingers:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)}
        drawing.place(kind, params, x, y, 0, flip)
        self.pitch = length + 0.38
        self.low, self.high = (y - width, y) if flip else (y, y + width)

        # gate bar
        left, right = x + 0.34, x + 0.34 + (fingers - 1) * self.pitch + length
        if right - left < 0.5:
            middle = (left + right) / 2
            left, right = middle - 0.25, middle + 0.25
        elif length < 0.16:
            # fingers narrower than a contact: the bar reaches past the outer ones
            left, right = left - 0.1, right + 0.1
        edge = self.low - 0.58 if flip else self.high + 0.18
        drawing.rect("gatpoly", left, edge, right, edge + 0.4)
        for i in range(fingers):
            cx = x + 0.34 + i * self.pitch + length / 2
            drawing.rect("cont", cx - 0.08, edge + 0.12, cx + 0.08, edge + 0.28)
        self.gate_y = edge + 0.2
        self.gate_span = (left, right)
        drawing.rect("m1", left, edge + 0.07, right, edge + 0.33, g)

    def stripe(self, i):
        return self.x + 0.15 + i * self.pitch

    def sources_down(self, rail_top):
        """Source stripes down to an M1 rail whose top edge is rail_top."""
        for i in range(0, self.n + 1, 2):
            cx = self.stripe(i)
            self.dw.rect("m1", cx - 0.08, rail_top - 0.05, cx + 0.08, self.y + 0.1, self.s)

    def sources_up(self, rail_bottom):
        """Source stripes of a flipped device up to an M1 rail whose bottom edge is rail_bottom."""
        for i in range(0, self.n + 1, 2):
            cx = self.stripe(i)
            self.dw.rect("m1", cx - 0.08, self.high - 0.1, cx + 0.08, rail_bottom + 0.05, self.s)

    def drains_bar(self, y=None):
        """Via1 on every drain stripe and an M2 bar across them."""
        y = (self.low + self.high) / 2 if y is None else y
        for i in range(1, self.n + 1, 2):
            self.dw.via("m1", "m2", self.stripe(i), y, self.dn)
        first, last = self.stripe(1), self.stripe(self.n if self.n % 2 else self.n - 1)
        self.dw.rect("m2", first - 0.145, y - 0.15, last + 0.145, y + 0.15, self.dn)
        return y

    def right(self):
        return self.x + self.n * self.pitch + 0.3


def resistor(drawing, kind, x, y, width, length, top_net, bottom_net):
    """Kit rppd or rhigh standing upright at x, y: (bottom, top) terminal centres."""
    drawing.place(kind, {"w": f"{width:.2f}u", "l": f"{length:.2f}u"}, x, y)
    return (x + width / 2, y - 0.28), (x + width / 2, y + length + 0.28)


def substrate_tie(drawing, x1, y1, x2, y2, net="vss"):
    """A ptap strip with its own M1."""
    drawing.place("ptap1", {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)
    drawing.rect("m1", x1, y1 + 0.03, x2, y2 - 0.03, net)


class Group:
    """The tracks of one channel, so two nets' spans in different channels never merge."""

    def __init__(self, tracks, name):
        self.tracks, self.name = tracks, name

    def land(self, net, x, y):
        self.tracks.land(net, x, y, self.name)


# row of latches, heights from the row's vss rail
BUS = {"b2": 6.6, "bb2": 7.15, "cklp": 7.7, "ckln": 8.25, "ckhp": 8.8, "ckhn": 9.35}
IB_LINE = 5.98          # M4 bias line, on the tails' gate bars
TAIL_DRAIN = 3.6
BOTTOM_ROW = 11.0
CHANNEL = (2.3, 2.85, 3.4, 3.95)    # track heights above an HBT row, below the next
TOP = (4.4, 4.95)                   # output tracks above the top row


def thick_oxide(drawing, x1, y, x2):
    """One ThickGateOx region over a band of neighbouring thick-oxide devices, which would otherwise
    leave gaps under the 0.86 um oxide spacing."""
    drawing.rect("tgo", x1, y + 1.08, x2, y + 6.12)


def tail(drawing, x, y, fingers, drain):
    """Tail source of one latch: 4 um / 1 um fingers on ib, sources on the vss rail."""
    device = Mos(drawing, "nmosHV", x, y + 1.6, fingers, 4.0, 1.0, drain, "ib", "vss")
    device.sources_down(y + 0.9)
    device.drains_bar(y + TAIL_DRAIN)
    return device


def rails(drawing, x, y, width, height, rows):
    """vss rail with its substrate tie, the HBT rings' tie lines and the cell's two vss risers."""
    substrate_tie(drawing, x + 0.2, y + 0.2, x + width - 0.2, y + 0.8)
    drawing.rect("m1", x, y + 0.2, x + width, y + 0.9, "vss")
    for row_y in rows:
        drawing.rect("m1", x, row_y - 3.08, x + width, row_y - 2.68, "vss")
    top_tie = max(rows) - 2.68
    drawing.rect("m1", x, y + 0.2, x + 0.35, top_tie, "vss")
    drawing.rect("m1", x + width - 0.35, y + 0.2, x + width, top_tie, "vss")
    drawing.rect("m1", x, y + height - 0.77, x + width, y + height, "vdd33")


def ib_line(drawing, x, y, width, tap_x):
    drawing.via("m1", "m4", tap_x, y + IB_LINE, "ib")
    drawing.rect("m4", x, y + IB_LINE - 0.15, x + width, y + IB_LINE + 0.15, "ib")


def loads(drawing, x_q, x_qb, y_bottom, q, qb, q_track, qb_track, group):
    """The two collector resistors, 1 um x 2.6 um rppd, and their stubs down to the output tracks."""
    for centre, net, track in ((x_q, q, q_track), (x_qb, qb, qb_track)):
        (bx, by), _ = resistor(drawing, "rppd", centre - 0.5, y_bottom + 0.28, 1.0, 2.6, "vdd33", net)
        drawing.rect("via1", bx - 0.095, by - 0.095, bx + 0.095, by + 0.095)
        stub(drawing, bx, by + 0.1, track, net, group)


LATCH_WIDTH = 29.0
LATCH_HEIGHT = 28.3


def latch(drawing, tracks, name, x, y, d, db, ck, ckb, q, qb):
    """CML latch: data pair and hold pair on top, clock pair below, tail at the bottom.

    Returns the heights of its input and output tracks, for the wiring between cells.
    """
    group = Group(tracks, name)
    bus = Group(tracks, "bus")
    sample, hold, tail_net = f"{name}.sample", f"{name}.hold", f"{name}.tail"
    yb, yt = y + BOTTOM_ROW, y + BOTTOM_ROW + ROW
    y_d, y_db, y_ql, y_qbl = (yb + h for h in CHANNEL)
    y_q, y_qb = (yt + h for h in TOP)

    rails(drawing, x, y, LATCH_WIDTH, LATCH_HEIGHT, (yb, yt))
    tail(drawing, x + 0.55, y, 20, tail_net)
    ib_line(drawing, x, y, LATCH_WIDTH, x + 14.5)

    # clock pair
    c1 = Npn(drawing, x + 7.5, yb, sample, ck, tail_net)
    c2 = Npn(drawing, x + 21.5, yb, hold, ckb, tail_net)
    c1.base_down(y + BUS[ck], -0.5, bus)
    c2.base_down(y + BUS[ckb], 0.5, bus)
    c1.emitter_to(y + TAIL_DRAIN, 0.5)
    c2.emitter_to(y + TAIL_DRAIN, -0.5)

    # data and hold pairs
    d1 = Npn(drawing, x + 4.0, yt, qb, d, sample)
    d2 = Npn(drawing, x + 11.0, yt, q, db, sample)
    h1 = Npn(drawing, x + 18.0, yt, qb, q, hold)
    h2 = Npn(drawing, x + 25.0, yt, q, qb, hold)
    bridge_implant(drawing, [d1.x, d2.x, h1.x, h2.x], yt)
    for left, right, net, drop, lower in ((d1, d2, sample, 7.5, c1), (h1, h2, hold, 21.5, c2)):
        drawing.rect("m2", left.x, yt - 0.3, right.x, yt + 0.3, net)
        lower.collector_pad(drop - (lower.x - x))
        stub(drawing, x + drop, yb + 1.03, yt, net)
    d1.base_down(y_d, -0.5, group)
    d2.base_down(y_db, 0.5, group)
    h1.base_down(y_ql, -0.5, group)
    h2.base_down(y_qbl, 0.5, group)
    d1.collector_up(y_qb, -0.5, group)
    d2.collector_up(y_q, 0.5, group)
    h1.collector_up(y_qb, -0.5, group)
    h2.collector_up(y_q, 0.5, group)
    jog(drawing, x + 14.0, y_ql, y_q, q, group)
    jog(drawing, x + 15.0, y_qbl, y_qb, qb, group)
    loads(drawing, x + 13.5, x + 15.5, y_qb + 1.25, q, qb, y_q, y_qb, group)
    return {"d": y_d, "db": y_db, "q": y_q, "qb": y_qb, "group": group}


GATED_WIDTH = 36.0
GATED_HEIGHT = 35.9


def gated_latch(drawing, tracks, name, x, y, xp, xn, yp, yn, ck, ckb, q, qb):
    """Latch that samples x AND y: x pair on the y pair on the clock pair, the hold pair on a cascode.

    The dummy on qb sits beside the y pair and loads qb as the y pair's right side loads q.
    """
    group = Group(tracks, name)
    bus = Group(tracks, "bus")
    top, sample, hold, low, tail_net = (f"{name}.{part}" for part in ("top", "sample", "hold", "holdlow", "tail"))
    yb = y + BOTTOM_ROW
    ym, yt = yb + ROW, yb + 2 * ROW
    y_y, y_yb, y_ref = (yb + h for h in CHANNEL[:3])
    y_x, y_xb, y_ql, y_qbl = (ym + h for h in CHANNEL)
    y_q, y_qb = (yt + h for h in TOP)

    rails(drawing, x, y, GATED_WIDTH, GATED_HEIGHT, (yb, ym, yt))
    tail(drawing, x + 4.05, y, 20, tail_net)
    ib_line(drawing, x, y, GATED_WIDTH, x + 21.5)

    # clock pair
    c1 = Npn(drawing, x + 14.5, yb, sample, ck, tail_net)
    c2 = Npn(drawing, x + 28.5, yb, low, ckb, tail_net)
    c1.base_down(y + BUS[ck], -0.5, bus)
    c2.base_down(y + BUS[ckb], 0.5, bus)
    c1.emitter_to(y + TAIL_DRAIN, 0.5)
    c2.emitter_to(y + TAIL_DRAIN, -0.5)

    # y pair, the dummy and the cascode
    dummy = Npn(drawing, x + 4.0, ym, qb, top, top)
    y1 = Npn(drawing, x + 11.0, ym, top, yp, sample)
    y2 = Npn(drawing, x + 18.0, ym, q, yn, sample)
    cascode = Npn(drawing, x + 28.5, ym, hold, "ref2", low)
    bridge_implant(drawing, [dummy.x, y1.x, y2.x], ym)
    drawing.rect("m2", y1.x, ym - 0.3, y2.x, ym + 0.3, sample)
    c1.collector_pad(0.0)
    stub(drawing, x + 14.5, yb + 1.03, ym, sample)
    c2.collector_pad(0.5)
    cascode.emitter_to(yb + 1.03, 0.5)
    y1.base_down(y_y, -0.5, group)
    y2.base_down(y_yb, 0.5, group)
    cascode.base_down(y_ref, -0.5, group)
    y2.collector_up(y_ql, 0.5, group)
    dummy.collector_up(y_qbl, 0.5, group)

    # x pair and hold pair
    x1 = Npn(drawing, x + 4.0, yt, qb, xp, top)
    x2 = Npn(drawing, x + 11.0, yt, q, xn, top)
    h1 = Npn(drawing, x + 25.0, yt, qb, q, hold)
    h2 = Npn(drawing, x + 32.0, yt, q, qb, hold)
    bridge_implant(drawing, [x1.x, x2.x], yt)
    bridge_implant(drawing, [h1.x, h2.x], yt)
    drawing.rect("m2", x1.x, yt - 0.3, x2.x, yt + 0.3, top)
    drawing.rect("m2", h1.x, yt - 0.3, h2.x, yt + 0.3, hold)
    cascode.collector_pad(0.0)
    stub(drawing, x + 28.5, ym + 1.03, yt, hold)

    # the x pair's emitters reach the y pair's top collector, the dummy's base and its emitter
    drop = x + 7.5
    stub(drawing, drop, ym - 1.14 - 0.145, yt, top)
    for level in (ym + 1.13, ym - 1.14):
        drawing.rect("via1", drop - 0.095, level - 0.095, drop + 0.095, level + 0.095)
    drawing.rect("m1", drop - 0.145, ym + 1.01, y1.x - 0.5, ym + 1.25, top)
    drawing.rect("m1", dummy.x + 0.5, ym - 1.26, drop + 0.145, ym - 1.02, top)
    drawing.rect("m2", dummy.x, ym - 0.3, drop, ym + 0.3, top)

    x1.base_down(y_x, -0.5, group)
    x2.base_down(y_xb, 0.5, group)
    h1.base_down(y_ql, -0.5, group)
    h2.base_down(y_qbl, 0.5, group)
    x1.collector_up(y_qb, -0.5, group)
    x2.collector_up(y_q, 0.5, group)
    h1.collector_up(y_qb, -0.5, group)
    h2.collector_up(y_q, 0.5, group)
    jog(drawing, x + 20.0, y_ql, y_q, q, group)
    jog(drawing, x + 21.0, y_qbl, y_qb, qb, group)
    loads(drawing, x + 17.5, x + 19.5, y_qb + 1.25, q, qb, y_q, y_qb, group)
    return {"x": y_x, "xb": y_xb, "y": y_y, "yb": y_yb, "ref2": y_ref, "q": y_q, "qb": y_qb, "group": group}


def mirror_pair(drawing, x, y, fingers, drain_a, drain_b):
    """Two mirrors of `fingers` 4 um / 1 um fingers each, common-centroid as A B B A, on the vss rail.

    A's drains join on an M2 bar at y + 3.0 that runs under B, B's on one at y + 4.2 between the
    A halves. Returns the right edge.
    """
    half = fingers // 2
    devices = []
    at = x
    for net in (drain_a, drain_b, drain_b, drain_a):
        device = Mos(drawing, "nmosHV", at, y + 1.6, half, 4.0, 1.0, net, "ib", "vss")
        device.sources_down(y + 0.9)
        devices.append(device)
        at = device.right() + 0.56
    for net, level, (first, last) in ((drain_a, y + 3.0, (devices[0], devices[3])),
                                      (drain_b, y + 4.2, (devices[1], devices[2]))):
        for device in (first, last):
            for i in range(1, device.n + 1, 2):
                drawing.via("m1", "m2", device.stripe(i), level, net)
        end = last.stripe(last.n if last.n % 2 else last.n - 1)
        drawing.rect("m2", first.stripe(1) - 0.145, level - 0.15, end + 0.145, level + 0.15, net)
    return devices[3].right()


def to_rail(drawing, x, y_from, rail_y, net):
    """M2 from y_from up to an M1 rail at rail_y, with the via onto the rail."""
    stub(drawing, x, y_from, rail_y + 0.1, net)
    drawing.rect("via1", x - 0.095, rail_y - 0.095, x + 0.095, rail_y + 0.095)


def base_aside(drawing, device, side, channel_y, group, reach=3.6):
    """Base bar out on M1 beside the ring, then up on M2 to a channel track."""
    bx = device.x + side * reach
    y = device.y - 1.14
    drawing.rect("m1", min(device.x, bx) - 0.145, y - 0.12, max(device.x, bx) + 0.145, y + 0.12, device.b)
    drawing.rect("via1", bx - 0.095, y - 0.095, bx + 0.095, y + 0.095)
    stub(drawing, bx, y - 0.1, channel_y, device.b, group)


FOLLOWER_WIDTH = 26.1


def followers(drawing, tracks, name, x, y, inputs, outputs, bus_outputs=False, height=LATCH_HEIGHT):
    """Two emitter followers, 0.16 mA each from eight-finger mirrors.

    Inputs arrive on the channel tracks a latch's data inputs use; outputs go onto the clock buses
    or up to the wiring channel above the row.
    """
    group = Group(tracks, name)
    bus = Group(tracks, "bus")
    yb = y + BOTTOM_ROW
    rails(drawing, x, y, FOLLOWER_WIDTH, height, (yb,))
    ib_line(drawing, x, y, FOLLOWER_WIDTH, x + 9.75)
    rail = y + height - 0.385
    ends = []
    thick_oxide(drawing, x + 0.28, y, x + FOLLOWER_WIDTH - 0.28)
    drawing.rect("m1", x + 0.89, y + IB_LINE - 0.13, x + FOLLOWER_WIDTH - 0.89, y + IB_LINE + 0.13, "ib")
    mirror_pair(drawing, x + 0.55, y, 8, outputs[0], outputs[1])
    for side, (hx, reach, bar) in enumerate(((6.2, -3.6, 3.0), (13.3, 3.6, 4.2))):
        net_in, net_out = inputs[side], outputs[side]
        device = Npn(drawing, x + hx, yb, "vdd33", net_in, net_out)
        drop = 0.5 if side == 0 else -0.5
        device.emitter_to(y + bar, drop)
        px, py = device.x - drop, yb + 1.13
        drawing.rect("via1", px - 0.095, py - 0.095, px + 0.095, py + 0.095)
        to_rail(drawing, px, py - 0.1, rail, "vdd33")
        base_aside(drawing, device, 1 if reach > 0 else -1, yb + CHANNEL[side], group)
        if bus_outputs:
            drawing.via("m2", "m3", device.x + drop, y + BUS[net_out], net_out)
            bus.land(net_out, device.x + drop, y + BUS[net_out])
        ends.append(device.x + drop)
    return {"in": [yb + h for h in CHANNEL[:2]], "out_x": ends, "group": group}


GATE_WIDTH = LATCH_WIDTH


def modulus_gate(drawing, tracks, x, y):
    """M = Q4.mc: the Q4 pair on the mc pair, with a dummy on mb matching the m side's load.

    Q4 and Q4b arrive where a latch takes its data, mcy and mcyb on tracks of the clock band
    that the buses leave free here.
    """
    group = Group(tracks, "gate")
    yb, yt = y + BOTTOM_ROW, y + BOTTOM_ROW + ROW
    y_q4, y_q4b = yb + CHANNEL[0], yb + CHANNEL[1]
    y_m, y_mb = (yt + h for h in TOP)
    y_mcy, y_mcyb = y + BUS["ckhp"], y + BUS["ckhn"]

    rails(drawing, x, y, GATE_WIDTH, LATCH_HEIGHT, (yb, yt))
    tail(drawing, x + 0.55, y, 20, "gatetail")
    ib_line(drawing, x, y, GATE_WIDTH, x + 14.5)

    # mc pair and the dummy
    g3 = Npn(drawing, x + 11.0, yb, "gate", "mcy", "gatetail")
    g4 = Npn(drawing, x + 18.0, yb, "m", "mcyb", "gatetail")
    spare = Npn(drawing, x + 25.0, yb, "mb", "gatetail", "gatetail")
    bridge_implant(drawing, [g3.x, g4.x, spare.x], yb)
    g3.base_down(y_mcy, -0.5, group)
    g4.base_down(y_mcyb, 0.5, group)
    for device, dx in ((g3, 0.5), (g4, -0.5), (spare, -0.5)):
        device.emitter_to(y + TAIL_DRAIN, dx)
    spare.base_down(y + TAIL_DRAIN, 0.5)

    # Q4 pair
    g1 = Npn(drawing, x + 4.0, yt, "mb", "q4", "gate")
    g2 = Npn(drawing, x + 11.0, yt, "m", "q4b", "gate")
    bridge_implant(drawing, [g1.x, g2.x], yt)
    drawing.rect("m2", g1.x, yt - 0.3, g2.x, yt + 0.3, "gate")
    g3.collector_pad(-0.5)
    stub(drawing, x + 10.5, yb + 1.03, yt, "gate")
    g1.base_down(y_q4, -0.5, group)
    g2.base_down(y_q4b, 0.5, group)
    g1.collector_up(y_mb, -0.5, group)
    g2.collector_up(y_m, 0.5, group)
    g4.collector_up(y_m, 0.5, group)
    spare.collector_up(y_mb, -0.5, group)
    loads(drawing, x + 13.5, x + 15.5, y_mb + 1.25, "m", "mb", y_m, y_mb, group)
    return {"q4": y_q4, "q4b": y_q4b, "m": y_m, "mb": y_mb, "mcy": y_mcy, "mcyb": y_mcyb, "group": group}


def mim(drawing, x, y, size, top_net, bottom_net, tab=True):
    """Kit MIM with its top plate brought out below it to an M5 island, and a tab on its bottom plate.

    Returns the centres of the top plate's island and of the bottom plate's tab, both on M5.
    """
    drawing.place("cmim", {"w": f"{size:.2f}u", "l": f"{size:.2f}u"}, x, y)
    middle = x + size / 2
    # top plate: TM1 down past the bottom plate, TopVia1 onto an island
    island_y = y - 0.6 - 0.21 - 0.31 - 0.6
    drawing.rect("tm1", middle - 0.82, island_y - 0.82, middle + 0.82, y + 1.0)
    drawing.rect("topvia1", middle - 0.21, island_y - 0.21, middle + 0.21, island_y + 0.21)
    drawing.rect("m5", middle - 0.45, island_y - 0.45, middle + 0.45, island_y + 0.45, top_net)
    # bottom plate: a tab to the side
    tab_x = x + size + 0.6 + 0.7
    if tab:
        drawing.rect("m5", x + size, y + size / 2 - 0.45, tab_x + 0.45, y + size / 2 + 0.45, bottom_net)
    return (middle, island_y), (tab_x, y + size / 2)


def drop(drawing, x, y_from, y_to, net, group, upper="m5"):
    """Via stack from upper down to M3 at y_from, then an M4 riser to an M3 track at y_to."""
    drawing.via("m3", upper, x, y_from, net)
    if abs(y_to - y_from) > 1e-6:
        jog(drawing, x, y_from, y_to, net, group)
    else:
        group.land(net, x, y_to)


def inverter(drawing, x, y_n, y_p, wn, wp, net_in, net_out, name, fingers=1):
    """Thin-oxide inverter on vdd: nMOS on the cell's vss rail, the pMOS flipped above it so the
    two gate bars face each other. Input rises on M2 left of the pair, output on the drain stripe.
    Widths are per finger, and two fingers share the one drain stripe."""
    n = Mos(drawing, "nmos", x, y_n, fingers, wn, 0.13, net_out, net_in, "vss")
    p = Mos(drawing, "pmos", x, y_p, fingers, wp, 0.13, net_out, net_in, "vdd", flip=True)
    n.sources_down(y_n - 0.7)
    p.sources_up(y_p + 0.2)
    left = x - 0.6
    for device in (n, p):
        drawing.rect("m1", left - 0.145, device.gate_y - 0.13, device.gate_span[0] + 0.05, device.gate_y + 0.13, net_in)
        drawing.rect("via1", left - 0.095, device.gate_y - 0.095, left + 0.095, device.gate_y + 0.095)
    stub(drawing, left, n.gate_y - 0.1, p.gate_y + 0.1, net_in)
    out_x = n.stripe(1)
    ends = []
    for device in (n, p):
        middle = (device.low + device.high) / 2
        drawing.via("m1", "m2", out_x, middle, net_out, pads=("m1",))
        ends.append(middle)
    stub(drawing, out_x, ends[0] - 0.1, ends[1] + 0.1, net_out)
    return {"in_x": left, "out_x": out_x, "in_y": (n.gate_y, p.gate_y), "out_y": tuple(ends)}


OUT_WIDTH = 39.5


def output_stage(drawing, tracks, x, y):
    """Q4 and Q4b through followers and bypassed dividers into a comparator on vdd, then two inverters.

    The comparator's tail sits on the cell's vss rail with the pair and its mirror above it, the
    inverters to its right, and the followers on top of their resistors at the right end. Q4 and Q4b
    come down from the wiring channel to the follower bases. Returns the vdd bar's tap.
    """
    group = Group(tracks, "out")
    wiring = Group(tracks, "global")
    substrate_tie(drawing, x + 0.2, y + 0.2, x + OUT_WIDTH - 0.2, y + 0.8)
    drawing.rect("m1", x, y + 0.2, x + OUT_WIDTH, y + 0.9, "vss")
    y_n, y_p = y + 8.0, y + 19.0
    y_outgn, y_outgp, y_outa = y + 12.5, y + 13.05, y + 14.0

    # tail, 0.2 mA from ten fingers on ib
    tail(drawing, x + 0.55, y, 10, "outt")
    ib_line(drawing, x, y, OUT_WIDTH, x + 8.0)

    # thin-oxide pair on the tail, pMOS mirror above it
    pair = [Mos(drawing, "nmos", x + px, y_n, 2, 2.0, 0.13, drain, gate_net, "outt")
            for px, drain, gate_net in ((1.0, "outm", "outgn"), (4.0, "outa", "outgp"))]
    mirror = [Mos(drawing, "pmos", x + px, y_p, 2, 2.0, 0.13, drain, "outm", "vdd", flip=True)
              for px, drain in ((1.0, "outm"), (4.0, "outa"))]
    for device in pair:
        device.sources_down(y_n - 0.45)
    for device in mirror:
        device.sources_up(y_p + 0.2)
    drawing.rect("m1", x + 0.9, y_n - 0.95, x + 5.5, y_n - 0.45, "outt")
    stub(drawing, x + 2.08, y + TAIL_DRAIN, y_n - 0.6, "outt")
    drawing.rect("via1", x + 2.08 - 0.095, y_n - 0.795, x + 2.08 + 0.095, y_n - 0.605)
    gate_y = mirror[0].gate_y
    drawing.rect("m1", mirror[0].gate_span[0], gate_y - 0.13, mirror[1].gate_span[1], gate_y + 0.13, "outm")
    for lower, upper in zip(pair, mirror):
        drain_x = lower.stripe(1)
        for level in (y_n + 1.0, y_p - 1.0):
            drawing.via("m1", "m2", drain_x, level, lower.dn, pads=("m1",))
        stub(drawing, drain_x, y_n + 0.9, y_p - 0.9, lower.dn)
    drawing.rect("via1", pair[0].stripe(1) - 0.095, gate_y - 0.095, pair[0].stripe(1) + 0.095, gate_y + 0.095)
    for device, end_x, level in ((pair[0], x + 0.4, y_outgn), (pair[1], x + 5.9, y_outgp)):
        left, right = device.gate_span
        drawing.rect("m1", min(left, end_x) - 0.145, device.gate_y - 0.13, max(right, end_x) + 0.145,
                     device.gate_y + 0.13, device.g)
        drawing.rect("via1", end_x - 0.095, device.gate_y - 0.095, end_x + 0.095, device.gate_y + 0.095)
        stub(drawing, end_x, device.gate_y - 0.1, level, device.g, group)

    # inverters to pout
    first = inverter(drawing, x + 16.5, y + 1.6, y_p, 2.0, 4.0, "outa", "outi", "ino")
    second = inverter(drawing, x + 19.5, y + 1.6, y_p, 3.0, 6.0, "outi", "pout", "ino", fingers=2)
    drawing.rect("m2", first["out_x"] - 0.145, y + 10.35, second["in_x"] + 0.145, y + 10.65, "outi")
    stub(drawing, pair[1].stripe(1), y_p - 1.0, y_outa, "outa", group)
    stub(drawing, first["in_x"], first["in_y"][1], y_outa, "outa", group)
    drawing.port("m2", "pout", second["out_x"], y + 10.0)

    # wells with their ties, and the vdd bar
    for left, right, tie_x, tie_w in ((0.2, 6.6, 1.0, 4.5), (11.3, 23.0, 12.0, 10.5)):
        drawing.rect("nwell", x + left, y + 12.1, x + right, y_p + 2.2)
        drawing.place("ntap1", {"w": f"{tie_w}u", "l": "0.6u"}, x + tie_x, y_p + 1.0)
    drawing.rect("m1", x + 0.6, y_p + 0.2, x + 22.6, y_p + 1.5, "vdd")

    # the mirror's resistors to vss, 0.5 um x 10 um rhigh between the wells
    for rx, net, level in ((7.5, "outm", y + 15.0), (10.0, "outa", y_outa)):
        (bx, by), (tx, ty) = resistor(drawing, "rhigh", x + rx, y + 7.6, 0.5, 10.0, net, "vss")
        for px, py in ((bx, by), (tx, ty)):
            drawing.rect("via1", px - 0.095, py - 0.095, px + 0.095, py + 0.095)
        stub(drawing, tx, ty + 0.1, level, net, group)
    drawing.rect("m2", x + 7.75 - 0.145, y + 7.32 - 0.15, x + 15.2 + 0.145, y + 7.32 + 0.15, "vss")
    stub(drawing, x + 15.2, y + 0.45, y + 7.47, "vss")
    drawing.rect("via1", x + 15.2 - 0.095, y + 0.55 - 0.095, x + 15.2 + 0.095, y + 0.55 + 0.095)
    stub(drawing, pair[0].stripe(1), y_n + 0.9, y + 15.0, "outm", group)

    # followers, each over its divider: 0.5 um rppd, 24 um on top and 15 um to vss
    right = x + 24.0
    row = y + 31.0
    followers = [Npn(drawing, right + 4.0, row, "vdd33", "q4", "outep"),
                 Npn(drawing, right + 11.0, row, "vdd33", "q4b", "outen")]
    bridge_implant(drawing, [device.x for device in followers], row)
    drawing.rect("m1", right + 0.9, row - 3.08, right + 14.1, row - 2.68, "vss")
    stub(drawing, right + 7.0, y + 0.45, row - 2.78, "vss")
    for level in (y + 0.55, row - 2.88):
        drawing.rect("via1", right + 7.0 - 0.095, level - 0.095, right + 7.0 + 0.095, level + 0.095)
    rail = y + 36.9

    # Q4 and Q4b leave the wiring channel at the cell's left edge and run under the vdd33 strap. Along
    # the channel, Q4's track lies beside mcyb, which put 11 fF between them when it ran the cell's length.
    local = {"q4": y + 37.5, "q4b": y + 38.3}
    for offset, net in ((0.6, "q4"), (1.4, "q4b")):
        riser(drawing, x + offset, global_y(y, net), local[net], net, wiring, group)
    drawing.rect("m1", right + 0.5, rail - 0.3, right + 14.5, rail + 0.3, "vdd33")
    drawing.via("m1", "m5", right + 7.5, rail, "vdd33")
    for device, side, net, level in ((followers[0], -1, "outgp", y_outgp), (followers[1], 1, "outgn", y_outgn)):
        emitter = device.e
        px, py = device.x - 0.5, row + 1.13
        drawing.rect("via1", px - 0.095, py - 0.095, px + 0.095, py + 0.095)
        to_rail(drawing, px, py - 0.1, rail, "vdd33")
        base_aside(drawing, device, side, local[device.b], group)
        (sb_x, sb_y), (st_x, st_y) = resistor(drawing, "rppd", device.x + 0.25, y + 2.3, 0.5, 24.0, emitter, net)
        (lb_x, lb_y), (lt_x, lt_y) = resistor(drawing, "rppd", device.x - 2.25, y + 2.3, 0.5, 15.0, net, "vss")
        drawing.rect("m1", lb_x - 0.145, y + 0.85, lb_x + 0.145, lb_y, "vss")
        drawing.rect("via1", sb_x - 0.095, sb_y - 0.095, sb_x + 0.095, sb_y + 0.095)
        stub(drawing, sb_x, sb_y - 0.1, level, net, group)

        # bypass MIM over the resistors: bottom plate on the emitter, top plate on the divider's tap
        (ix, iy), (tx, ty) = mim(drawing, device.x - 4.0, y + 19.62, 4.0, net, emitter)
        drawing.rect("via1", lt_x - 0.095, lt_y - 0.095, lt_x + 0.095, lt_y + 0.095)
        stub(drawing, lt_x, iy, level, net, group)
        drawing.via("m2", "m5", ix, iy, net)
        drawing.rect("via1", st_x - 0.095, st_y - 0.095, st_x + 0.095, st_y + 0.095)
        device.emitter_to(ty - 0.145, 0.5)
        drawing.rect("m2", st_x - 0.145, ty - 0.145, tx + 0.145, ty + 0.145, emitter)
        drawing.via("m2", "m5", tx, ty, emitter)
    return {"vdd": (x + 11.0, y_p + 0.85)}


MC_WIDTH = 44.3
MC_HEIGHT = 29.9


def modulus_control(drawing, tracks, x, y):
    """mc from CMOS to a CML pair one VBE down: inverter, thick-oxide pair, loads and followers."""
    group = Group(tracks, "mc")
    yb = y + BOTTOM_ROW
    rail = y + MC_HEIGHT - 0.385
    substrate_tie(drawing, x + 0.2, y + 0.2, x + MC_WIDTH - 0.2, y + 0.8)
    drawing.rect("m1", x, y + 0.2, x + MC_WIDTH, y + 0.9, "vss")
    drawing.rect("m1", x + 17.0, yb - 3.08, x + MC_WIDTH, yb - 2.68, "vss")
    drawing.rect("m1", x + MC_WIDTH - 0.35, y + 0.2, x + MC_WIDTH, yb - 2.68, "vss")
    drawing.rect("m1", x, rail - 0.385, x + MC_WIDTH, rail + 0.385, "vdd33")
    ib_line(drawing, x, y, MC_WIDTH, x + 15.5)

    # CMOS inverter on vdd for mcb
    gate = inverter(drawing, x + 1.0, y + 1.6, y + 10.0, 1.0, 2.0, "mc", "mcb", "inmc")
    drawing.rect("nwell", x + 0.1, y + 7.0, x + 3.6, y + 12.2)
    drawing.place("ntap1", {"w": "2.2u", "l": "0.6u"}, x + 0.7, y + 11.1)
    drawing.rect("m1", x + 0.3, y + 10.2, x + 3.3, y + 11.6, "vdd")

    # tail and the two followers' mirrors
    thick_oxide(drawing, x + 3.73, y, x + MC_WIDTH - 0.29)
    drawing.rect("m1", x + 4.34, y + IB_LINE - 0.13, x + MC_WIDTH - 0.9, y + IB_LINE + 0.13, "ib")
    tail_source = Mos(drawing, "nmosHV", x + 4.0, y + 1.6, 10, 4.0, 1.0, "mctail", "ib", "vss")
    tail_source.sources_down(y + 0.9)
    tail_source.drains_bar(y + TAIL_DRAIN)

    # thick-oxide pair: 20 um / 0.45 um each, four 5 um fingers
    y_mch, y_mchb = y + 21.0, y + 21.55
    pair = []
    for px, drain, gate_net, gate_x, drain_x, track in ((x + 5.0, "mchb", "mc", x + 5.8, x + 7.0, y_mchb),
                                                        (x + 11.0, "mch", "mcb", x + 11.8, x + 13.0, y_mch)):
        device = Mos(drawing, "nmosHV", px, y + 14.0, 4, 5.0, 0.45, drain, gate_net, "mctail")
        device.sources_down(y + 13.6)
        level = device.drains_bar(y + 16.5)
        stub(drawing, drain_x, level, track, drain, group)
        drawing.rect("via1", gate_x - 0.095, device.gate_y - 0.095, gate_x + 0.095, device.gate_y + 0.095)
        pair.append((device, gate_x))
    drawing.rect("m1", x + 5.0, y + 12.9, x + 15.0, y + 13.6, "mctail")
    drawing.rect("via1", x + 10.0 - 0.095, y + 13.25 - 0.095, x + 10.0 + 0.095, y + 13.25 + 0.095)
    stub(drawing, x + 10.0, y + 13.35, y + TAIL_DRAIN, "mctail")

    # mc and mcb to the pair's gates on M3
    for net, start_x, level, (device, gate_x) in (("mc", gate["in_x"], y + 22.5, pair[0]),
                                                  ("mcb", gate["out_x"], y + 23.1, pair[1])):
        low = gate["in_y"][1] if net == "mc" else gate["out_y"][1]
        stub(drawing, start_x, low, level, net)
        drawing.via("m2", "m3", start_x, level, net)
        drawing.via("m2", "m3", gate_x, level, net)
        drawing.rect("m3", start_x, level - 0.15, gate_x, level + 0.15, net)
        stub(drawing, gate_x, device.gate_y - 0.1, level, net)
    drawing.port("m3", "mc", x + 3.0, y + 22.5)

    # loads, 1 um x 6.2 um rppd
    for centre, net, track in ((x + 17.3, "mch", y_mch), (x + 19.8, "mchb", y_mchb)):
        (bx, by), _ = resistor(drawing, "rppd", centre - 0.5, y + 22.6, 1.0, 6.2, "vdd33", net)
        drawing.rect("via1", bx - 0.095, by - 0.095, bx + 0.095, by + 0.095)
        stub(drawing, bx, by + 0.1, track, net, group)

    # followers
    outputs = []
    mirror_pair(drawing, x + 18.7, y, 8, "mcy", "mcyb")
    for hx, side, base, out, bar in ((24.4, -1, "mch", "mcy", 3.0), (31.5, 1, "mchb", "mcyb", 4.2)):
        device = Npn(drawing, x + hx, yb, "vdd33", base, out)
        drop = 0.5 if side < 0 else -0.5
        device.emitter_to(y + bar, drop)
        device.drop_x = device.x + drop
        px, py = device.x - drop, yb + 1.13
        drawing.rect("via1", px - 0.095, py - 0.095, px + 0.095, py + 0.095)
        to_rail(drawing, px, py - 0.1, rail, "vdd33")
        base_aside(drawing, device, side, y_mch if base == "mch" else y_mchb, group)
        outputs.append(device)
    return {"outputs": outputs, "vdd": (x + 2.9, y + 10.6), "rail": rail}


# wiring channel above the row, one track a net
GLOBAL_BASE = 39.2
GLOBAL = ["vdd33", "vss", "ref1", "ref0", "basep", "basen", "ckhp", "ckhn", "cklp", "ckln", "ref2",
          "c2", "cb2", "m2", "mb2", "mcy", "mcyb", "q4", "q4b", "tm", "tmb"]
VDD33_STRAP = (36.6, 38.6)
VSS_STRAP = (-2.5, 0.8)
VDD_STRAP = (52.6, 54.6)
MIM_ROW = 54.0


def global_y(y, net):
    return y + GLOBAL_BASE + TRACK * GLOBAL.index(net)


IN_WIDTH = 108.0


def input_stage(drawing, tracks, x, y):
    """Bias references, the input followers that make ckh, and the shifted copies ckl."""
    local = Group(tracks, "input")
    wiring = Group(tracks, "global")
    bus = Group(tracks, "bus")
    yb = y + BOTTOM_ROW
    substrate_tie(drawing, x + 0.2, y + 0.2, x + IN_WIDTH - 0.2, y + 0.8)
    drawing.rect("m1", x, y + 0.2, x + IN_WIDTH, y + 0.9, "vss")
    drawing.rect("m1", x, yb - 3.08, x + 75.0, yb - 2.68, "vss")
    drawing.rect("m1", x, y + 0.2, x + 0.35, yb - 2.68, "vss")
    track = {net: yb + CHANNEL[0] + TRACK * i for i, net in
             enumerate(["vdd33", "ref2", "basep", "basen", "ref0", "ref1", "cklp", "ckln", "midp", "midn"])}

    # mirrors and the diode, every gate on one ib line
    devices = {}
    for key, offset, fingers, drain in (("diode", 0.6, 1, "ib"), ("ref0", 2.8, 2, "ref0"), ("ref2", 6.4, 8, "ref2")):
        device = Mos(drawing, "nmosHV", x + offset, y + 1.6, fingers, 4.0, 1.0, drain, "ib", "vss")
        device.sources_down(y + 0.9)
        devices[key] = device
    edge = mirror_pair(drawing, x + 18.3, y, 20, "ckhp", "ckhn")
    mirror_pair(drawing, edge + 0.56, y, 10, "cklp", "ckln")
    gate_y = devices["diode"].gate_y
    drawing.rect("m1", x + 0.9, gate_y - 0.13, x + IN_WIDTH - 0.9, gate_y + 0.13, "ib")
    thick_oxide(drawing, x + 0.33, y, x + IN_WIDTH - 0.43)
    ib_line(drawing, x, y, IN_WIDTH, x + 16.6)
    diode = devices["diode"]
    drawing.via("m1", "m2", diode.stripe(1), y + 4.6, "ib")
    stub(drawing, diode.stripe(1), y + 4.6, gate_y + 0.1, "ib")
    drawing.rect("via1", diode.stripe(1) - 0.095, gate_y - 0.095, diode.stripe(1) + 0.095, gate_y + 0.095)
    for key in ("ref0", "ref2"):
        devices[key].drains_bar(y + TAIL_DRAIN)
    stub(drawing, devices["ref0"].stripe(1), y + TAIL_DRAIN, track["ref0"], "ref0", local)
    for net, at, bar in (("cklp", x + 80.0, 3.0), ("ckln", x + 95.0, 4.2)):
        stub(drawing, at, y + bar, y + BUS[net], net, bus)

    # reference follower and the input followers
    reference = Npn(drawing, x + 11.4, yb, "vdd33", "vdd33", "ref2")
    reference.emitter_to(y + TAIL_DRAIN, 0.5)
    reference.emitter_to(track["ref2"], 0.5, local)
    reference.collector_up(track["vdd33"], -0.5, local)
    base_aside(drawing, reference, -1, track["vdd33"], local)
    for hx, base, out, side, bar in ((31.0, "basep", "ckhp", 1, 3.0), (60.0, "basen", "ckhn", -1, 4.2)):
        device = Npn(drawing, x + hx, yb, "vdd33", base, out)
        drop_x = device.x + 0.5 * side
        device.emitter_to(y + bar, 0.5 * side)
        drawing.via("m2", "m3", drop_x, y + BUS[out], out)
        bus.land(out, drop_x, y + BUS[out])
        device.collector_up(track["vdd33"], -0.5 * side, local)
        base_aside(drawing, device, side, track[base], local)

    # resistors standing between the local channel and the wiring channel
    bottom = yb + CHANNEL[0] + TRACK * 10 + 0.9
    for offset, length, low_net, high_net in ((40.0, 13.0, "ref1", "vdd33"), (42.5, 18.0, "ref0", "ref1"),
                                              (45.0, 18.0, "midp", "ref0"), (47.5, 18.0, "midp", "basep"),
                                              (50.0, 18.0, "midn", "ref0"), (52.5, 18.0, "midn", "basen"),
                                              (55.0, 13.0, "cklp", "ckhp"), (57.5, 13.0, "ckln", "ckhn")):
        (bx, by), (tx, ty) = resistor(drawing, "rppd", x + offset, bottom + 0.28, 1.0, length, high_net, low_net)
        drawing.rect("via1", bx - 0.095, by - 0.095, bx + 0.095, by + 0.095)
        stub(drawing, bx, by + 0.1, track[low_net], low_net, local)
        drawing.rect("via1", tx - 0.095, ty - 0.095, tx + 0.095, ty + 0.095)
        stub(drawing, tx, ty - 0.1, global_y(y, high_net), high_net, wiring)

    # local channel to wiring channel, and the clock buses
    for index, net in enumerate(("vdd33", "ref2", "basep", "basen", "ref0", "ref1")):
        jog(drawing, x + 63.0 + 0.8 * index, track[net], global_y(y, net), net, local)
        wiring.land(net, x + 63.0 + 0.8 * index, global_y(y, net))
    for at, net, low in ((x + 36.0, "ckhp", y + BUS["ckhp"]), (x + 72.0, "ckhn", y + BUS["ckhn"]),
                         (x + 72.8, "cklp", y + BUS["cklp"]), (x + 73.6, "ckln", y + BUS["ckln"])):
        jog(drawing, at, low, global_y(y, net), net, bus)
        wiring.land(net, at, global_y(y, net))
    for at, net in ((x + 70.0, "cklp"), (x + 71.0, "ckln")):
        jog(drawing, at, track[net], y + BUS[net], net, local)
        bus.land(net, at, y + BUS[net])

    # capacitors: the reference decoupling, the input coupling, the ckl edge bypass
    for offset, size, top_net, bottom_net in ((1.5, 12.0, "ref1", "vss"), (16.5, 12.0, "ref2", "vss"),
                                              (31.5, 12.0, "clkp", "basep"), (46.5, 12.0, "clkn", "basen"),
                                              (61.5, 14.0, "ckhp", "cklp"), (78.5, 14.0, "ckhn", "ckln")):
        (ix, iy), (tx, ty) = mim(drawing, x + offset, y + MIM_ROW, size, top_net, bottom_net)
        if top_net.startswith("clk"):
            drawing.port("m5", top_net, ix, iy)
        else:
            drop(drawing, ix, iy, global_y(y, top_net), top_net, wiring)
        drop(drawing, tx, ty, global_y(y, bottom_net), bottom_net, wiring)
    jog(drawing, x + 1.0, yb - 2.88, global_y(y, "vss"), "vss", wiring)
    drawing.via("m1", "m3", x + 1.0, yb - 2.88, "vss")


GAP = 2.0
WIDE_GAP = 4.0          # four risers
THROUGH_AM = (17.0, 17.55)
THROUGH_BM = (18.1, 18.65)


def riser(drawing, x, y_from, y_to, net, group_from, group_to):
    """M4 between two M3 tracks of one net, in a gap between cells or inside one."""
    drawing.rect("m4", x - 0.15, min(y_from, y_to) - 0.145, x + 0.15, max(y_from, y_to) + 0.145, net)
    for level, group in ((y_from, group_from), (y_to, group_to)):
        drawing.via("m3", "m4", x, level, net)
        group.land(net, x, level)


def build(drawing):
    """The row: input and bias, the 4/5 in the order its latches pass the signal with B's slave between
    the A and C masters it feeds, the divide-by-2 beside the modulus gate, output and mc last."""
    tracks = Tracks(drawing)
    wiring = Group(tracks, "global")
    through = Group(tracks, "through")
    y = 0.0
    cells = [("input", IN_WIDTH), ("xas", LATCH_WIDTH), ("xbm", LATCH_WIDTH), ("xam", GATED_WIDTH),
             ("xbs", LATCH_WIDTH), ("follow_b", FOLLOWER_WIDTH), ("xcm", GATED_WIDTH), ("xcs", LATCH_WIDTH),
             ("follow_c", FOLLOWER_WIDTH), ("follow_m", FOLLOWER_WIDTH), ("gate", GATE_WIDTH),
             ("xts", LATCH_WIDTH), ("xtm", LATCH_WIDTH), ("output", OUT_WIDTH), ("mc", MC_WIDTH)]
    wide = {"xbm", "xam"}
    at, X, gap_x = 0.0, {}, {}
    for name, width in cells:
        X[name] = at
        gap_x[name] = at + width
        at += width + (WIDE_GAP if name in wide else GAP)
    right_end = X["mc"] + MC_WIDTH

    input_stage(drawing, tracks, X["input"], y)
    as_ = latch(drawing, tracks, "xas", X["xas"], y, "am", "amb", "ckhp", "ckhn", "a", "ab")
    bm = latch(drawing, tracks, "xbm", X["xbm"], y, "a", "ab", "ckhn", "ckhp", "bm", "bmb")
    am = gated_latch(drawing, tracks, "xam", X["xam"], y, "bb", "b", "cb2", "c2", "ckln", "cklp", "am", "amb")
    bs = latch(drawing, tracks, "xbs", X["xbs"], y, "bm", "bmb", "ckhp", "ckhn", "b", "bb")
    fb = followers(drawing, tracks, "follow_b", X["follow_b"], y, ("b", "bb"), ("b2", "bb2"), bus_outputs=True)
    cm = gated_latch(drawing, tracks, "xcm", X["xcm"], y, "b", "bb", "m2", "mb2", "ckln", "cklp", "cm", "cmb")
    cs = latch(drawing, tracks, "xcs", X["xcs"], y, "cm", "cmb", "ckhp", "ckhn", "c", "cb")
    fc = followers(drawing, tracks, "follow_c", X["follow_c"], y, ("c", "cb"), ("c2", "cb2"))
    fm = followers(drawing, tracks, "follow_m", X["follow_m"], y, ("m", "mb"), ("m2", "mb2"))
    gate = modulus_gate(drawing, tracks, X["gate"], y)
    ts = latch(drawing, tracks, "xts", X["xts"], y, "tm", "tmb", "b2", "bb2", "q4", "q4b")
    tm = latch(drawing, tracks, "xtm", X["xtm"], y, "q4b", "q4", "bb2", "b2", "tm", "tmb")
    out = output_stage(drawing, tracks, X["output"], y)
    mc = modulus_control(drawing, tracks, X["mc"], y)

    def links(after, pairs):
        """Risers in the gap after a cell: (net, from height, from group, to height, to group)."""
        for index, (net, y_from, group_from, y_to, group_to) in enumerate(pairs):
            riser(drawing, gap_x[after] + 0.6 + 0.8 * index, y_from, y_to, net, group_from, group_to)

    # A's slave from A's master, two cells back over B's master
    links("xbm", [("am", am["q"], am["group"], THROUGH_AM[0], through),
                  ("amb", am["qb"], am["group"], THROUGH_AM[1], through),
                  ("bm", bm["q"], bm["group"], THROUGH_BM[0], through),
                  ("bmb", bm["qb"], bm["group"], THROUGH_BM[1], through)])
    riser(drawing, X["xas"] + 26.0, THROUGH_AM[0], as_["d"], "am", through, as_["group"])
    riser(drawing, X["xas"] + 27.0, THROUGH_AM[1], as_["db"], "amb", through, as_["group"])
    links("xas", [("a", as_["q"], as_["group"], bm["d"], bm["group"]),
                  ("ab", as_["qb"], as_["group"], bm["db"], bm["group"])])
    # B's slave feeds A's master beside it, B's follower and, over the follower, C's master
    links("xam", [("b", bs["q"], bs["group"], am["xb"], am["group"]),
                  ("bb", bs["qb"], bs["group"], am["x"], am["group"]),
                  ("bm", THROUGH_BM[0], through, bs["d"], bs["group"]),
                  ("bmb", THROUGH_BM[1], through, bs["db"], bs["group"])])
    links("xbs", [("b", bs["q"], bs["group"], fb["in"][0], fb["group"]),
                  ("bb", bs["qb"], bs["group"], fb["in"][1], fb["group"])])
    links("follow_b", [("b", bs["q"], bs["group"], cm["x"], cm["group"]),
                       ("bb", bs["qb"], bs["group"], cm["xb"], cm["group"])])
    links("xcm", [("cm", cm["q"], cm["group"], cs["d"], cs["group"]),
                  ("cmb", cm["qb"], cm["group"], cs["db"], cs["group"])])
    links("xcs", [("c", cs["q"], cs["group"], fc["in"][0], fc["group"]),
                  ("cb", cs["qb"], cs["group"], fc["in"][1], fc["group"])])
    links("follow_m", [("m", gate["m"], gate["group"], fm["in"][0], fm["group"]),
                       ("mb", gate["mb"], gate["group"], fm["in"][1], fm["group"])])
    links("gate", [("q4", ts["q"], ts["group"], gate["q4"], gate["group"]),
                   ("q4b", ts["qb"], ts["group"], gate["q4b"], gate["group"])])
    links("xts", [("q4", ts["q"], ts["group"], tm["db"], tm["group"]),
                  ("q4b", ts["qb"], ts["group"], tm["d"], tm["group"])])

    # the wiring channel: followers' outputs, the divide-by-2's feedback, Q4 towards the output stage
    for cell, nets in ((fm, ("m2", "mb2")), (fc, ("c2", "cb2"))):
        for end_x, net in zip(cell["out_x"], nets):
            stub(drawing, end_x, y + BOTTOM_ROW, global_y(y, net), net, wiring)
    for device, net in zip(mc["outputs"], ("mcy", "mcyb")):
        stub(drawing, device.drop_x, device.y, global_y(y, net), net, wiring)
    riser(drawing, X["xts"] + 26.0, ts["q"], global_y(y, "q4"), "q4", ts["group"], wiring)
    riser(drawing, X["xts"] + 27.0, ts["qb"], global_y(y, "q4b"), "q4b", ts["group"], wiring)
    riser(drawing, X["xtm"] + 27.0, tm["q"], global_y(y, "tm"), "tm", tm["group"], wiring)
    riser(drawing, X["xtm"] + 28.0, tm["qb"], global_y(y, "tmb"), "tmb", tm["group"], wiring)
    riser(drawing, X["xts"] + 1.5, ts["d"], global_y(y, "tm"), "tm", ts["group"], wiring)
    riser(drawing, X["xts"] + 2.5, ts["db"], global_y(y, "tmb"), "tmb", ts["group"], wiring)
    for cell, origin, (yp, yn) in ((am, X["xam"], ("cb2", "c2")), (cm, X["xcm"], ("m2", "mb2"))):
        for offset, net, key in ((6.0, yp, "y"), (7.0, yn, "yb"), (26.0, "ref2", "ref2")):
            riser(drawing, origin + offset, cell[key], global_y(y, net), net, cell["group"], wiring)
    riser(drawing, X["gate"] + 12.5, gate["mcy"], global_y(y, "mcy"), "mcy", gate["group"], wiring)
    riser(drawing, X["gate"] + 13.5, gate["mcyb"], global_y(y, "mcyb"), "mcyb", gate["group"], wiring)

    # bias line, vss rail and straps
    drawing.rect("m4", 0.0, y + IB_LINE - 0.15, right_end, y + IB_LINE + 0.15, "ib")
    drawing.rect("m1", 0.0, y + 0.2, right_end, y + 0.9, "vss")
    drawing.rect("m5", 0.0, y + VSS_STRAP[0], right_end, y + VSS_STRAP[1], "vss")
    for name, width in cells:
        for offset in (2.5, width - 2.5):
            drawing.via("m1", "m5", X[name] + offset, y + 0.55, "vss", columns=2)
    strap_left = X["input"] + 62.2
    drawing.rect("m5", strap_left - 0.3, y + VDD33_STRAP[0], right_end, y + VDD33_STRAP[1], "vdd33")
    drawing.via("m3", "m5", strap_left, global_y(y, "vdd33"), "vdd33")
    wiring.land("vdd33", strap_left, global_y(y, "vdd33"))
    drawing.rect("m5", strap_left - 0.3, y + VDD33_STRAP[0], strap_left + 0.3, global_y(y, "vdd33"), "vdd33")
    taps = [("xam", 34.0, GATED_HEIGHT), ("xcm", 34.0, GATED_HEIGHT), ("mc", 28.0, MC_HEIGHT)]
    taps += [(name, 6.0, LATCH_HEIGHT) for name in ("xas", "xbm", "xbs", "xtm", "xts", "gate", "xcs")]
    taps += [(name, 9.75, LATCH_HEIGHT) for name in ("follow_b", "follow_m", "follow_c")]
    for name, offset, height in taps:
        level = y + height - 0.385
        drawing.via("m1", "m5", X[name] + offset, level, "vdd33")
        drawing.rect("m5", X[name] + offset - 0.3, level, X[name] + offset + 0.3, y + VDD33_STRAP[0], "vdd33")
    vdd_points = [out["vdd"], mc["vdd"]]
    drawing.rect("m5", vdd_points[0][0] - 0.3, y + VDD_STRAP[0], vdd_points[1][0] + 0.3, y + VDD_STRAP[1], "vdd")
    for vx, vy in vdd_points:
        drawing.via("m1", "m4", vx, vy, "vdd")
        drawing.rect("m4", vx - 0.15, vy, vx + 0.15, y + VDD_STRAP[0] + 1.0, "vdd")
        drawing.via("m4", "m5", vx, y + VDD_STRAP[0] + 1.0, "vdd")

    # names under the row, for the layout picture
    names = {"input": "input and bias", "xas": "A slave", "xbm": "B master", "xam": "A master", "xbs": "B slave",
             "follow_b": "B followers", "xcm": "C master", "xcs": "C slave", "follow_c": "C followers",
             "follow_m": "M followers", "gate": "modulus gate", "xts": "2 slave", "xtm": "2 master",
             "output": "output", "mc": "mc converter"}
    for name, width in cells:
        drawing.text(names[name], X[name] + width / 2, y - 6.0, 3.0)

    # ports, in the schematic's order
    drawing.port("m5", "vdd33", right_end - 5.0, y + sum(VDD33_STRAP) / 2)
    drawing.port("m5", "vdd", vdd_points[0][0] + 5.0, y + sum(VDD_STRAP) / 2)
    drawing.port("m5", "vss", right_end - 5.0, y + sum(VSS_STRAP) / 2)
    drawing.port("m4", "ib", right_end - 5.0, y + IB_LINE)
    tracks.draw()
    return right_end


def main():
    out = sys.argv[-1] if sys.argv[-1].endswith(".gds") else os.environ.get("PRESCALER_GDS", "build/gds/prescaler.gds")
    drawing = Drawing("prescaler")
    build(drawing)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    drawing.layout.write(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
