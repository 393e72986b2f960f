"""SG13G2 device helper: MOS rows with taps, MIM, rhigh, vias, per-net tracks and pins."""

import math

import gdstk

# GDS layer, datatype
LAYER = {
    "activ": (1, 0), "poly": (5, 0), "nsd": (7, 0), "cont": (6, 0), "psd": (14, 0),
    "nwell": (31, 0), "salblock": (28, 0), "extblock": (111, 0), "polyres": (128, 0),
    "heatres": (52, 0), "mim": (36, 0), "vmim": (129, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
PIN = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIA_ABOVE = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}

GRID = 0.005

# kit rules (um)
CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_TO_GATE = 0.11
GATE_EXT = 0.18
PAD_ACTIV = CONT + 2 * CONT_IN_ACTIV
VIA = 0.19
PITCH = 0.5        # columns and tracks: 0.26 lines at 0.24 spacing (Mn.e safe)
LINE = 0.26
SHARE_GAP = 1.0    # between the pins of two nets on one track
PAD_W, PAD_H = 0.62, 0.32

# row geometry, measured from the rail's inner edge
RAIL = 1.0
ACTIV_START = 0.8
GAP = 0.5           # between devices of a row
SOURCE_BAR = (0.25, 0.54)
STRAP_GAP = 0.30
STRAP = 0.30


def snap(value):
    return round(value / GRID) * GRID


class Block:
    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.pins = []        # (net, x, y, layer, direction) waiting for a track
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high):
        """Vias and landing pads from metal `low` up to metal `high` at one point."""
        i, j = METALS.index(low), METALS.index(high)
        for k in range(i, j):
            self.square(VIA_ABOVE[METALS[k]], x, y, VIA)
            if k + 1 < j:
                self.rect(METALS[k + 1], x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)

    def label(self, net, layer, x0, y0, x1, y1):
        """A port: a pin shape and its text, on metal in the top cell."""
        number = PIN[layer]
        self.rect(layer, x0, y0, x1, y1)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), number, 2))
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=25))

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(path)


def contacts_along(length, start):
    """Centres of a contact row that fits a span from `start` to `start + length`."""
    count = max(1, int((length - 2 * CONT_IN_ACTIV + CONT_SPACE + 1e-9) // (CONT + CONT_SPACE)))
    used = count * CONT + (count - 1) * CONT_SPACE
    first = start + (length - used) / 2 + CONT / 2
    return [first + k * (CONT + CONT_SPACE) for k in range(count)]


class Row:
    """One row of MOS devices of one type along a rail with its taps.

    NMOS rows grow up from a vss rail, PMOS rows grow down from a vdd rail. Every terminal not on
    the rail is brought to a pin that the block joins to the net's track in the channel.
    """

    def __init__(self, block, kind, rail_y, rail_net, x0, vertical):
        self.block = block
        self.kind = kind
        self.sign = 1 if kind == "n" else -1
        self.rail_y = rail_y          # inner edge of the rail
        self.rail_net = rail_net
        self.x = x0
        self.first = x0
        self.vertical = vertical      # metal that climbs to the tracks
        self.reach = 0.0              # furthest extent from the rail
        self.limit = 0.0
        self.min_width = 1.6           # room for three columns
        self.gate_aside = False        # gate column at the end, away from the drain's

    def y(self, local):
        return self.rail_y + self.sign * local

    def rect(self, layer, x0, y0, x1, y1):
        self.block.rect(layer, x0, self.y(y0), x1, self.y(y1))

    def mos(self, d, g, s, w, l, ng=1, dummies=0, min_width=None):
        """A multi-finger device with shared diffusion, gates strapped on the channel side.

        Dummy fingers at both ends share the diffusion; their gates drop to a head below it and
        are tied to the rail, so the source must be the rail.
        """
        wf = w / ng
        min_width = min_width or self.min_width
        self.first = min(self.first, self.x)
        if s != self.rail_net and d == self.rail_net:
            d, s = s, d
        assert not dummies or (s == self.rail_net and ng % 2 == 0)
        ng = ng + 2 * dummies
        x0 = self.x
        a0, a1 = ACTIV_START, ACTIV_START + wf
        centre = (a0 + a1) / 2
        # A finger too narrow for a contact gets the kit's dog-bone: a contact pad of Activ on
        # each strip, and the gate moved off the pad by the poly to Activ space.
        narrow = wf < PAD_ACTIV - 1e-9
        to_gate = CONT_IN_ACTIV + 0.07 if narrow else CONT_TO_GATE
        end = CONT_IN_ACTIV + CONT + to_gate
        mid = 2 * to_gate + CONT
        length = 2 * end + ng * l + (ng - 1) * mid
        width = max(length, min_width)
        shift = (width - length) / 2
        ax0 = x0 + shift
        self.rect("activ", ax0, a0, ax0 + length, a1)
        if self.kind == "p":
            # pSD runs on to meet its neighbours' across the gap (pSD.b)
            self.rect("psd", min(ax0 - 0.18, x0 - GAP / 2), a0 - 0.3, max(ax0 + length + 0.18, x0 + width + GAP / 2), a1 + 0.3)

        # source/drain strips
        strips = [ax0 + CONT_IN_ACTIV + CONT / 2 + k * (l + mid) for k in range(ng + 1)]
        self.strips = strips
        if narrow:
            for sx in strips:
                self.rect("activ", sx - PAD_ACTIV / 2, centre - PAD_ACTIV / 2, sx + PAD_ACTIV / 2, centre + PAD_ACTIV / 2)
            conts = contacts_along(PAD_ACTIV, centre - PAD_ACTIV / 2)
        else:
            conts = contacts_along(wf, a0)
        s_lo = min(conts[0] - CONT / 2 - 0.05, centre - 0.17)
        s_hi = max(conts[-1] + CONT / 2 + 0.05, centre + 0.17)
        for k, sx in enumerate(strips):
            for cy in conts:
                self.rect("cont", sx - CONT / 2, cy - CONT / 2, sx + CONT / 2, cy + CONT / 2)
            if k < dummies or k > ng - dummies:
                net = self.rail_net
            else:
                net = s if (k - dummies) % 2 == 0 else d
            lo = -0.1 if net == self.rail_net else s_lo
            if net == s and s != self.rail_net:
                lo = SOURCE_BAR[0]
            self.rect("m1", sx - 0.145, lo, sx + 0.145, s_hi)

        # gates and strap
        strap0, strap1 = a1 + STRAP_GAP, a1 + STRAP_GAP + STRAP
        every = [ax0 + end + k * (l + mid) for k in range(ng)]
        gates = every[dummies:ng - dummies]
        for gx in gates:
            self.rect("poly", gx, a0 - GATE_EXT, gx + l, strap1)
        for gx in every[:dummies] + every[ng - dummies:]:
            cx = gx + l / 2
            self.rect("poly", gx, a0 - 0.5, gx + l, a1 + GATE_EXT)
            self.rect("poly", cx - 0.15, a0 - 0.5, cx + 0.15, a0 - 0.2)
            self.rect("cont", cx - CONT / 2, a0 - 0.43, cx + CONT / 2, a0 - 0.27)
            self.rect("m1", cx - 0.13, -0.1, cx + 0.13, a0 - 0.22)
        centres = [gx + l / 2 for gx in gates]
        self.rect("poly", centres[0] - 0.15, strap0, centres[-1] + 0.15, strap1)
        for cx in centres:
            self.rect("cont", cx - CONT / 2, strap0 + 0.07, cx + CONT / 2, strap0 + 0.07 + CONT)
        col_s, col_g, col_d = x0 + 0.3, x0 + width / 2, x0 + width - 0.3
        if self.gate_aside:
            col_g, col_s = col_s, col_g
        gate_y = strap0 + STRAP / 2
        self.rect("m1", min(centres[0] - 0.15, col_g - 0.31), strap0 + 0.005,
                  max(centres[-1] + 0.15, col_g + 0.31), strap1 - 0.005)
        self.reach = max(self.reach, strap1 + 0.31)
        assert self.reach <= self.limit + 1e-6, "finger wider than the row allows"

        # drain bar on Metal2
        inner = strips[dummies:ng - dummies + 1]
        drains = [sx for k, sx in enumerate(inner) if k % 2 == 1]
        if d != self.rail_net:
            for sx in drains:
                self.block.square("v1", sx, self.y(centre), VIA)
            bar0, bar1 = min(drains + [col_d]) - 0.16, max(drains + [col_d]) + 0.16
            if bar1 - bar0 < PAD_W:
                bar0 = bar1 - PAD_W
            self.rect("m2", bar0, centre - 0.16, bar1, centre + 0.16)
            self.pin(d, col_d, centre, "m2")

        # source bar on Metal1
        sources = [sx for k, sx in enumerate(inner) if k % 2 == 0]
        if s != self.rail_net:
            self.rect("m1", min(sources + [col_s - 0.31]) - 0.145, SOURCE_BAR[0],
                      max(sources + [col_s + 0.31]) + 0.145, SOURCE_BAR[1])
            self.pin(s, col_s, sum(SOURCE_BAR) / 2, "m1")

        self.pin(g, col_g, gate_y, "m1")
        self.x = x0 + width + GAP
        return (x0, x0 + width)

    @staticmethod
    def span(l, ng, dummies=0, min_width=1.6):
        """Width that mos() takes, with the gap to the next device."""
        ng = ng + 2 * dummies
        length = 2 * (CONT_IN_ACTIV + CONT + CONT_TO_GATE) + ng * l + (ng - 1) * (2 * CONT_TO_GATE + CONT)
        return max(length, min_width) + GAP

    def line(self, axis, devices):
        """Devices left to right, centred on the axis."""
        total = sum(self.span(item[4], item[5], *(item[6:7] or (0,)), self.min_width) for item in devices) - GAP
        self.x = axis - total / 2
        return [self.mos(*item) for item in devices]

    def join(self, net, drain, source):
        """Metal1 on the rail side from a drain strip to the next device's source bar, for a net
        that joins two neighbours only and so takes no track."""
        self.rect("m1", drain - 0.145, SOURCE_BAR[0], drain + 0.145, ACTIV_START + 0.3)
        self.rect("m1", drain - 0.145, SOURCE_BAR[0], source + 0.145, SOURCE_BAR[1])
        self.block.pins = [pin for pin in self.block.pins if pin[0] != net]

    def pin(self, net, x, local_y, layer):
        self.block.pins.append((net, x, self.y(local_y), layer, self.vertical, self.sign))

    def close(self, x0, x_end):
        """Rail, taps and well from x0 to x_end."""
        self.rect("m1", x0, -RAIL, x_end, 0)
        self.rect("activ", x0 + 0.2, -0.8, x_end - 0.2, -0.2)
        for cx in contacts_along(x_end - x0 - 0.4, x0 + 0.2):
            self.rect("cont", cx - CONT / 2, -0.58, cx + CONT / 2, -0.42)
        if self.kind == "n":
            self.rect("psd", x0 + 0.17, -0.83, x_end - 0.17, -0.17)
        else:
            self.rect("nwell", x0 - 0.1, -RAIL - 0.1, x_end + 0.1, self.reach + 0.2)
        return x0


def channel(block, order, y0, x_links, rails):
    """One Metal4 track a net, stacked up from y0; rows climb to them on their own metal."""
    nets = []
    for net, *_ in block.pins:
        if net not in nets:
            nets.append(net)
    slots = [entry if isinstance(entry, tuple) else (entry,) for entry in order]
    listed = {net for slot in slots for net in slot}
    assert set(nets) <= listed, set(nets) - listed   # None in order is a blank track
    track_y = {net: y0 + PITCH * (k + 0.5) for k, slot in enumerate(slots) for net in slot if net in nets}

    # rail nets that a gate or drain needs are linked at the left end
    for net, (x, y, metal) in rails.items():
        if net in track_y:
            block.stack(x, y, "m1", metal)
            block.pins.append((net, x, y, metal, metal, 0))

    spans = {}
    for net, x, y, layer, vertical, _ in block.pins:
        ty = track_y[net]
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
        if vertical == "m4":
            continue
        if layer != vertical:
            block.stack(x, y, layer, vertical)
        block.rect(vertical, x - LINE / 2, min(y, ty) - 0.16, x + LINE / 2, max(y, ty) + 0.16)
        if vertical == "m3":
            block.square("v3", x, ty, VIA)
        elif vertical == "m5":
            block.square("v4", x, ty, VIA)
    # the nets of a matched pair get tracks of one length
    for pair in getattr(block, "matched", []):
        lo = min(spans[net][0] for net in pair)
        hi = max(spans[net][1] for net in pair)
        for net in pair:
            spans[net] = (lo, hi)
    for slot in slots:
        ends = sorted(spans[net] for net in slot if net in spans)
        for (_, hi), (lo, _) in zip(ends, ends[1:]):
            assert lo - hi >= SHARE_GAP, slot
    for net, (lo, hi) in spans.items():
        ty = track_y[net]
        block.rect("m4", lo - 0.3, ty - LINE / 2, hi + 0.3, ty + LINE / 2)
    return track_y, spans


def pin_spans(block):
    spans = {}
    for net, x, *_ in block.pins:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    return spans


def pack(spans, nets):
    """Tracks shared by nets whose spans are apart, first fit in the given order."""
    slots = []
    for net in nets:
        lo, hi = spans[net]
        for slot in slots:
            if all(lo - spans[other][1] >= SHARE_GAP or spans[other][0] - hi >= SHARE_GAP for other in slot):
                slot.append(net)
                break
        else:
            slots.append([net])
    return [tuple(slot) for slot in slots]


def mim(block, x0, y0, w, l):
    """cap_cmim with its bottom plate on Metal5 and top plate through Vmim to TopMetal1."""
    block.rect("mim", x0, y0, x0 + w, y0 + l)
    block.rect("m5", x0 - 0.6, y0 - 0.6, x0 + w + 0.6, y0 + l + 0.6)
    block.rect("tm1", x0 + 0.22, y0 + 0.22, x0 + w - 0.22, y0 + l - 0.22)
    for axis_len, origin, key in ((w, x0, "x"), (l, y0, "y")):
        count = int((axis_len - 2 * 0.64 + 0.84) // 1.26)
        used = count * 1.26 - 0.84
        start = origin + (axis_len - used) / 2
        if key == "x":
            xs = [start + k * 1.26 for k in range(count)]
        else:
            ys = [start + k * 1.26 for k in range(count)]
    for vx in xs:
        for vy in ys:
            block.rect("vmim", vx, vy, vx + 0.42, vy + 0.42)


def top_plate_tap(block, x0, y0, x1, y1):
    """TopMetal1 strap from the top plate to a Metal5 island through TopVia1."""
    block.rect("tm1", x0, y0, x1, y1)
    cx, cy = x1 - 0.82, (y0 + y1) / 2
    block.square("tv1", cx, cy, 0.42)
    block.rect("m5", cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5)
    return cx, cy


def rhigh(block, x0, y0, w, l):
    """rhigh along x from x0, as the kit's PCell draws it; returns both heads' centres."""
    head = 0.43
    block.rect("poly", x0 - head, y0, x0 + l + head, y0 + w)
    for layer in ("psd", "nsd"):
        block.rect(layer, x0 - 0.61, y0 - 0.18, x0 + l + 0.61, y0 + w + 0.18)
    block.rect("extblock", x0 - 0.61, y0 - 0.2, x0 + l + 0.61, y0 + w + 0.2)
    block.rect("salblock", x0, y0 - 0.2, x0 + l, y0 + w + 0.2)
    block.rect("polyres", x0, y0, x0 + l, y0 + w)
    block.rect("heatres", x0, y0, x0 + l, y0 + w)
    ends = []
    for cx in (x0 - 0.28, x0 + l + 0.28):
        block.rect("cont", cx - 0.08, y0 + 0.07, cx + 0.08, y0 + w - 0.07)
        block.rect("m1", cx - 0.13, y0 + 0.02, cx + 0.13, y0 + w - 0.02)
        ends.append((cx, y0 + w / 2))
    return ends


def reach(width):
    """Extent of a row of devices of finger width `width`, from its rail's inner edge."""
    return ACTIV_START + width + STRAP_GAP + STRAP + 0.31


def two_rows(block, widest_n, widest_p, tracks, x0=0.0):
    """An NMOS row on vss and a PMOS row on vdd facing each other across `tracks` tracks."""
    channel_y0 = reach(widest_n) + 0.6
    rail_p = channel_y0 + PITCH * tracks + 0.6 + reach(widest_p)
    block.channel_y0 = channel_y0
    rows = {"n": Row(block, "n", 0.0, "vss", x0, "m3"), "p": Row(block, "p", rail_p, "vdd", x0, "m5")}
    rows["n"].limit, rows["p"].limit = reach(widest_n), reach(widest_p)
    return rows


def close_rows(block, rows, x_end, nets):
    """Rails, taps and wells to x_end, rail links at the left end, then the channel."""
    n, p = rows["n"], rows["p"]
    left = min(n.first, p.first) - 3.0
    n.close(left, x_end)
    p.close(left, x_end)
    rails = {"vss": (None, n.y(-RAIL / 2), "m3"), "vdd": (None, p.y(-RAIL / 2), "m5")}
    links = {"vss": left + 1.0, "vdd": left + 1.0}
    rails = {net: (links[net], y, metal) for net, (_, y, metal) in rails.items()}
    track_y, spans = channel(block, nets, block.channel_y0, links, rails)
    return track_y, spans, left


def label_ports(block, ports, track_y, spans, rows, left, x_end):
    """Signal ports on their tracks, supplies on their rails."""
    for net in ports:
        if net == "vss":
            block.label(net, "m1", left, -RAIL, x_end, 0)
        elif net == "vdd":
            rail = rows["p"].rail_y
            block.label(net, "m1", left, rail, x_end, rail + RAIL)
        else:
            lo, hi = spans[net]
            ty = track_y[net]
            block.label(net, "m4", lo - 0.3, ty - LINE / 2, hi + 0.3, ty + LINE / 2)


def mim_tapped(block, x0, yc, w, l, top, bottom):
    """A MIM beside the channel, both plates brought to their tracks; returns its right edge."""
    y0 = yc - l / 2
    mim(block, x0, y0, w, l)
    cx, cy = top_plate_tap(block, x0 + w / 2, yc - 0.82, x0 + w + 0.6 + 0.6 + 1.64, yc + 0.82)
    block.pins.append((bottom, x0 + w / 2, yc, "m5", "m5", 0))
    block.pins.append((top, cx, cy, "m5", "m5", 0))
    return x0 + w + 0.6 + 0.6 + 1.64


def rhigh_tapped(block, x0, yc, w, l, ends):
    """rhigh beside the channel, its heads brought to their tracks; returns its right edge."""
    heads = rhigh(block, x0, yc - w / 2, w, l)
    for net, (hx, hy) in zip(ends, heads):
        block.pins.append((net, hx, hy, "m1", "m3", 0))
    return x0 + l + 0.61


LAYER["res"] = (24, 0)
RESISTOR_PITCH = 1.5


def poly_resistor(block, kind, x0, y0, w, l):
    """A straight rppd or rsil along y from y0, as the kit's PCell draws it; returns the centres of
    its bottom and top heads."""
    block.rect("polyres", x0, y0, x0 + w, y0 + l)
    block.rect("heatres", x0, y0, x0 + w, y0 + l)
    if kind == "rppd":
        head, cont, metal = 0.43, (0.2, 0.36), (0.13, 0.43)
        block.rect("psd", x0 - 0.18, y0 - 0.61, x0 + w + 0.18, y0 + l + 0.61)
        block.rect("salblock", x0 - 0.2, y0, x0 + w + 0.2, y0 + l)
        block.rect("extblock", x0 - 0.2, y0 - 0.61, x0 + w + 0.2, y0 + l + 0.61)
    else:
        head, cont, metal = 0.35, (0.12, 0.28), (0.07, 0.33)
        block.rect("res", x0, y0, x0 + w, y0 + l)
        block.rect("extblock", x0 - 0.18, y0 - 0.53, x0 + w + 0.18, y0 + l + 0.53)
    ends = []
    for edge, sign in ((y0, -1), (y0 + l, 1)):
        block.rect("poly", x0, edge, x0 + w, edge + sign * head)
        block.rect("cont", x0 + 0.07, edge + sign * cont[0], x0 + w - 0.07, edge + sign * cont[1])
        block.rect("m1", x0 + 0.02, edge + sign * metal[0], x0 + w - 0.02, edge + sign * metal[1])
        ends.append((x0 + w / 2, edge + sign * (metal[0] + metal[1]) / 2))
    return ends


def resistor_field(block, kind, x0, y0, w, chains):
    """Chains of straight resistors side by side from x0, bottoms on y0, each chain a list of
    lengths and nets: [net, l, l, net, l, ...]. Neighbours in a chain are joined on Metal1 at
    alternate ends, and every net named is brought to its track. Returns the right edge.

    A net between two pieces takes its riser from the second piece's head, so that no column
    carries two risers."""
    x = x0
    for chain in chains:
        head, waiting = None, []
        for item in chain:
            if isinstance(item, str):
                waiting.append(item)
                continue
            bottom, top = poly_resistor(block, kind, x, y0, w, item)
            if head is None:
                near, far = bottom, top
            else:
                near, far = (bottom, top) if head[1] < y0 else (top, bottom)
                # up the lower head's own column, then across at the higher head
                low, high = sorted((head, near), key=lambda point: point[1])
                block.rect("m1", low[0] - w / 2 + 0.02, low[1] - 0.15, low[0] + w / 2 - 0.02, high[1] + 0.15)
                block.rect("m1", head[0] - w / 2 + 0.02, high[1] - 0.15, near[0] + w / 2 - 0.02, high[1] + 0.15)
            for net in waiting:
                block.pins.append((net, *near, "m1", "m3", 0))
            waiting = []
            head = far
            x += RESISTOR_PITCH
        for net in waiting:
            block.pins.append((net, *head, "m1", "m3", 0))
    return x - RESISTOR_PITCH + w


def narrow_finger(block, x0, y0, w, l, ends, gate, gate_at):
    """One NMOS finger under 0.3 um along x from x0, its activ's lower edge at y0, drawn as mos()
    draws such a finger but with a single poly head at `gate_at` along the gate. Both ends are on
    net `ends`, each brought to a pin on its own strip. Returns the strips' x."""
    assert w < PAD_ACTIV
    to_gate = CONT_IN_ACTIV + 0.07
    end = CONT_IN_ACTIV + CONT + to_gate
    a1 = y0 + w
    centre = y0 + w / 2
    block.rect("activ", x0, y0, x0 + 2 * end + l, a1)

    strips = [x0 + CONT_IN_ACTIV + CONT / 2, x0 + end + l + to_gate + CONT / 2]
    for sx in strips:
        block.rect("activ", sx - PAD_ACTIV / 2, centre - PAD_ACTIV / 2, sx + PAD_ACTIV / 2, centre + PAD_ACTIV / 2)
        block.square("cont", sx, centre, CONT)
        block.rect("m1", sx - 0.145, centre - 0.17, sx + 0.145, centre + 0.17)
        block.pins.append((ends, sx, centre, "m1", "m3", 1))

    # gate, and one head up to its contact
    gx = x0 + end
    block.rect("poly", gx, y0 - GATE_EXT, gx + l, a1 + GATE_EXT)
    assert gx + 0.15 <= gate_at <= gx + l - 0.15
    strap0, strap1 = a1 + STRAP_GAP, a1 + STRAP_GAP + STRAP
    block.rect("poly", gate_at - 0.15, a1, gate_at + 0.15, strap1)
    block.rect("cont", gate_at - CONT / 2, strap0 + 0.07, gate_at + CONT / 2, strap0 + 0.07 + CONT)
    block.rect("m1", gate_at - 0.31, strap0 + 0.005, gate_at + 0.31, strap1 - 0.005)
    block.pins.append((gate, gate_at, strap0 + STRAP / 2, "m1", "m3", 1))
    return strips
