"""Coprail's analog core, one function a block; writes build/gds/CELL.gds."""

import os
import sys

from devices import (ACTIV_START, GAP, LINE, SHARE_GAP, Block, Row, channel, close_rows, label_ports, mim, mim_tapped,
                     narrow_finger, pack, pin_spans, reach, resistor_field, rhigh, rhigh_tapped, two_rows)

OUT = os.path.join(os.path.dirname(__file__), "..", "build", "gds")


def coupling_cap(side=36.5):
    block = Block("coupling_cap")
    mim(block, 0, 0, side, side)

    # X is the top plate itself, labelled where it lies
    block.label("x", "tm1", 0.22, 0.22, side - 0.22, side - 0.22)
    block.label("vreg", "m5", -0.6, -0.6, side + 0.6, side + 0.6)
    return block


def lttc():
    block = Block("lttc")
    # X beside quiet tracks only, away from the high-gain c1 and the switch drive
    nets = ["x", None, "vss", "pbias", "nbias", None, "c1", "close", "closeb", "c2", "vg", "weak", "rst", "arm",
            "armb", "nd1", "weakb", "nk1", "ud", "nu1", "in_range", "vdd"]
    rows = two_rows(block, 6.0, 4.0, len(nets))
    n, p = rows["n"], rows["p"]

    def pair(nmos, pmos):
        x = max(n.x, p.x)
        n.x = p.x = x
        if nmos:
            n.mos(*nmos)
        if pmos:
            p.mos(*pmos)

    # bias, then the switch drive and ud, NMOS and PMOS of a gate above each other
    pair(("nbias", "nbias", "vss", 2, 0.5, 1), ("pbias", "pbias", "vdd", 4, 0.5, 1))
    pair(("pbias", "nbias", "vss", 6, 0.5, 1), None)
    pair(("armb", "arm", "vss", 0.3, 0.13, 1), ("armb", "arm", "vdd", 0.6, 0.13, 1))
    pair(("nk1", "arm", "vss", 0.3, 0.13, 1), ("weakb", "arm", "vdd", 0.3, 0.13, 1))
    pair(("weakb", "rst", "nk1", 0.3, 0.13, 1), ("weakb", "rst", "vdd", 0.3, 0.13, 1))
    pair(("weak", "weakb", "vss", 0.3, 0.13, 1), ("weak", "weakb", "vdd", 0.6, 0.13, 1))
    pair(("nd1", "armb", "vss", 0.6, 0.13, 1), ("closeb", "armb", "vdd", 0.6, 0.13, 1))
    pair(("closeb", "rst", "nd1", 0.6, 0.13, 1), ("closeb", "rst", "vdd", 0.6, 0.13, 1))
    pair(("close", "closeb", "vss", 0.3, 0.13, 1), ("close", "closeb", "vdd", 0.6, 0.13, 1))
    # the gates on c2 and the devices that drive it are drawn wide, to space c2's risers from its
    # neighbours' and keep the slow gain stage's load small
    pair(("ud", "c2", "vss", 0.3, 0.13, 1, 0, 3.0), ("ud", "c2", "nu1", 1, 0.13, 1, 0, 3.0))
    pair(("ud", "close", "vss", 0.3, 0.13, 1), ("nu1", "close", "vdd", 1, 0.13, 1))
    pair(("c2", "close", "vss", 0.3, 0.13, 1, 0, 3.0), ("c2", "close", "vg", 1, 0.13, 1, 0, 3.0))

    # Gain stage, strong switch, centre inverter on its own axis, then the weak switch with c1 at
    # its near end. X takes the long track, because it hangs on 2 pF, where every fF on the starved
    # c1 slows ud.
    x = max(n.x, p.x)
    n.x = x
    left, right = n.mos("c2", "c1", "vss", 8, 0.14, 4, dummies=1)
    p.x = (left + right) / 2 - 0.8
    p.mos("vg", "pbias", "vdd", 4, 0.5, 1)
    pair(("c1", "close", "x", 0.5, 0.13, 1, 0, 3.0), ("c1", "closeb", "x", 0.5, 0.13, 1, 0, 3.0))
    x = max(n.x, p.x)
    n.x = x
    left, right = n.mos("c1", "x", "vss", 8, 0.14, 4, dummies=1)
    x_column = (left + right) / 2
    p.x = x_column - 0.8
    p.mos("c1", "pbias", "vdd", 4, 0.5, 1)
    n.x = max(n.x, p.x)
    left, right = n.mos("x", "weak", "c1", 0.15, 80, 1)

    # The weak switch's dummy lies over it, in the row's free height under X's track, from the X
    # column to short of the weak gate's riser, so X's track gets no longer. Its gate leaves from
    # the end nearest the switch drive, clear of the c1 risers.
    narrow_finger(block, x_column - 0.15, n.limit - 0.6, 0.15, 40, "x", "weakb", left + 1.0)

    # bias resistor and reservoirs over the weak switch, clear of the PMOS row's risers and of
    # the weak switch's gate riser in its middle
    yc = block.channel_y0 + 0.25 * len(nets)
    x = mim_tapped(block, p.x + 2.0, yc, 8, 8, "pbias", "vdd")
    x = mim_tapped(block, x + 1.5, yc, 8, 8, "nbias", "vss")
    x = rhigh_tapped(block, max(x + 2.0, (left + right) / 2 + 1.5), yc, 0.5, 14, ("vdd", "nbias"))
    x_end = max(n.x, p.x, x + 1.0)

    # in_range is no longer used inside: a labelled stub keeps the port
    block.pins.append(("in_range", x_end - 1.0, block.channel_y0, "m4", "m4", 0))

    track_y, spans, left = close_rows(block, rows, x_end, nets)
    label_ports(block, ["x", "rst", "arm", "in_range", "ud", "pbias", "nbias", "vdd", "vss"],
                track_y, spans, rows, left, x_end)
    return block


def strongarm():
    block = Block("strongarm")
    # The inputs take the two tracks next to the NMOS row, so that their risers are short and no
    # switching node runs beside vref: vref hangs on 2.4 pF only, and a drain track beside it kicked
    # it by several mV as the drains fell. The rest are in mirror order about the tail.
    # The inputs take the two tracks next to the NMOS row, so that their risers are short and no
    # switching node runs beside vref: vref hangs on 2.4 pF only, and a drain track beside it kicked
    # it by several mV as the drains fell. The rest are in mirror order about the tail, with blank
    # tracks between the latch, drain and output nodes to keep their wiring small.
    nets = ["vref", "vreg", "vss", "cmp", "n3", "n1", None, "q", None, "sreg", None, "outreg", None, "dreg",
            None, "tail", None, "dref", None, "outref", None, "sref", None, "qb", None, "n2", "vdd", "clkb", "clk"]
    block.matched = [("dreg", "dref"), ("outreg", "outref"), ("sreg", "sref"), ("q", "qb"), ("n1", "n2")]
    rows = two_rows(block, 2.0, 3.0, len(nets))
    n, p = rows["n"], rows["p"]

    # Input pair A B, tail, B A between dummies, and the latch pair split A B | B A around it,
    # so each pair shares its centroid on the axis. Every other device has its mirror image across the
    # axis, but the output gate (left end) and the clock buffer (right end).
    reg = ("dreg", "vreg", "tail", 8, 0.25, 4)
    ref = ("dref", "vref", "tail", 8, 0.25, 4)
    dummy = ("vss", "vss", "vss", 2, 0.25, 1)
    # Every device is drawn wide, to space the risers of its terminals: 8.8 fF between those of the
    # two latch nodes gave 7 mV of hysteresis, and the output gate's risers beside sreg's alone gave
    # a few mV of offset.
    n.min_width = p.min_width = 3.2
    latch_reg = ("outreg", "outref", "dreg", 4, 0.26, 2)
    latch_ref = ("outref", "outreg", "dref", 4, 0.26, 2)
    n.line(0.0, [
        ("cmp", "qb", "vss", 0.6, 0.13, 1), ("cmp", "sreg", "vss", 0.6, 0.13, 1),
        ("q", "qb", "vss", 0.5, 0.13, 1), ("q", "sreg", "vss", 1.5, 0.13, 1),
        ("sreg", "outreg", "vss", 0.5, 0.13, 1),
        latch_reg, latch_ref, dummy, reg, ref,
        ("tail", "clkb", "vss", 2, 0.5, 1),
        ref, reg, dummy, latch_ref, latch_reg,
        ("sref", "outref", "vss", 0.5, 0.13, 1),
        ("qb", "sref", "vss", 1.5, 0.13, 1), ("qb", "q", "vss", 0.5, 0.13, 1),
        ("vss", "sref", "vss", 0.6, 0.13, 1), ("clkb", "clk", "vss", 1.5, 0.13, 1),
    ])
    p.line(0.0, [
        ("cmp", "qb", "n3", 2, 0.13, 1), ("n3", "sreg", "vdd", 2, 0.13, 1),
        ("q", "qb", "n1", 1, 0.13, 1), ("n1", "sreg", "vdd", 1, 0.13, 1),
        ("sreg", "outreg", "vdd", 1.5, 0.13, 1),
        ("outreg", "clkb", "vdd", 0.5, 0.13, 1), ("dreg", "clkb", "vdd", 0.5, 0.13, 1),
        ("outreg", "outref", "vdd", 3, 0.2, 2), ("outref", "outreg", "vdd", 3, 0.2, 2),
        ("dref", "clkb", "vdd", 0.5, 0.13, 1), ("outref", "clkb", "vdd", 0.5, 0.13, 1),
        ("sref", "outref", "vdd", 1.5, 0.13, 1),
        ("n2", "sref", "vdd", 1, 0.13, 1), ("qb", "q", "n2", 1, 0.13, 1),
        ("vdd", "sref", "vdd", 2, 0.13, 1), ("clkb", "clk", "vdd", 3, 0.13, 1),
    ])
    x_end = max(n.x, p.x)

    # vref reservoir beside the channel
    yc = block.channel_y0 + 0.25 * len(nets)
    mim_tapped(block, x_end + 2.0, yc, 40, 40, "vref", "vss")

    track_y, spans, left = close_rows(block, rows, x_end, nets)
    label_ports(block, ["clk", "vref", "vreg", "cmp", "vdd", "vss"], track_y, spans, rows, left, x_end)
    return block


# Sink stage sizes as (w, fingers) in um: each segment's buffer as its first NMOS, PMOS, then
# second NMOS, PMOS, then the segment itself.
SINK_SEGMENTS = {
    "1": ((6, 1), (10, 2), (12, 2), (48, 6), (16.4, 2)),
    "2": ((10, 2), (16, 2), (30, 4), (100, 12), (98.4, 12)),
}


def sink_array(segments=SINK_SEGMENTS):
    # The tracks are packed from the pins of a first drawing, then the block is drawn again on them.
    probe = Block("sink_array")
    _sink_devices(probe, 200, segments)
    order = ["vss", "vreg", "g1", "g2", "snk1", "snk2", "b1", "b2", "reference_mirror", "reference_0",
             "reference_level", "vreg_tap", "reference_amplifier_tail", "reference_tap", "reference_drain",
             "sink_level"]
    spans = pin_spans(probe)
    nets = [order[0]] + pack(spans, [net for net in order[1:] if net in spans]) + ["vdd"]
    block = Block("sink_array")
    rows, x_end = _sink_devices(block, len(nets), segments)

    track_y, spans, left = close_rows(block, rows, x_end, nets)
    label_ports(block, ["snk1", "snk2", "vreg", "vdd", "vss"], track_y, spans, rows, left, x_end)
    return block


def _sink_devices(block, tracks, segments):
    widest_n = max(w / ng for sizes in segments.values() for w, ng in sizes[0::2])
    widest_p = max(w / ng for sizes in segments.values() for w, ng in sizes[1::2])
    rows = two_rows(block, widest_n, widest_p, tracks)
    n, p = rows["n"], rows["p"]

    def pair(nmos, pmos):
        x = max(n.x, p.x)
        n.x = p.x = x
        if nmos:
            n.mos(*nmos)
        if pmos:
            p.mos(*pmos)

    # each segment beside its buffer, so that the gate lines stay short; VREG leaves every drain
    # strip clear of the gate and drain columns, for the segment's current
    for name, (an, ap, bn, bp, power) in segments.items():
        command, middle, gate = "snk" + name, "b" + name, "g" + name
        pair((middle, command, "vss", *an[:1], 0.13, an[1]), (middle, command, "vdd", ap[0], 0.13, ap[1]))
        pair((gate, middle, "vss", bn[0], 0.13, bn[1]), (gate, middle, "sink_level", bp[0], 0.13, bp[1]))
        n.x = max(n.x, p.x)
        x0, x1 = n.mos("vreg", gate, "vss", power[0], 0.13, power[1])
        columns = (x0 + 0.3, (x0 + x1) / 2, x1 - 0.3)
        for sx in n.strips[1::2]:
            if all(abs(sx - column) > 0.5 - 1e-6 for column in columns):
                n.pin("vreg", sx, ACTIV_START + power[0] / power[1] / 2, "m2")

    # sink replica, a stack of three fingers joined on Metal1; the upper two are drawn wide to keep
    # their own source bars clear of the joins
    x = max(n.x, p.x) + 1.0
    n.x = x
    n.mos("replica_mid0", "sink_level", "vss", 0.3, 0.13, 1)
    drain = n.strips[-1]
    n.mos("replica_mid1", "sink_level", "replica_mid0", 0.3, 0.13, 1, 0, 2.4)
    n.join("replica_mid0", drain, n.strips[0])
    drain = n.strips[-1]
    n.mos("sink_level", "sink_level", "replica_mid1", 0.3, 0.13, 1, 0, 2.4)
    n.join("replica_mid1", drain, n.strips[0])

    # reference amplifier: the long mirror under the pair, copies and reference beside them
    p.x = x
    for _ in range(3):
        p.mos("sink_level", "reference_level", "vdd", 2, 1, 2)
    p.mos("reference_drain", "reference_level", "vdd", 2, 1, 2)
    p.mos("reference_amplifier_tail", "vss", "vdd", 0.5, 4, 1)
    p.mos("reference_mirror", "reference_tap", "reference_amplifier_tail", 4, 8, 2)
    p.mos("reference_level", "vreg_tap", "reference_amplifier_tail", 4, 8, 2)
    n.x = max(n.x + 1.0, x + 8.0)
    n.mos("reference_mirror", "reference_mirror", "vss", 4, 16, 2)
    n.mos("reference_level", "reference_mirror", "vss", 4, 16, 2)
    x_end = max(n.x, p.x)

    # Resistors under the level's large MIM, whose bottom plate is vdd; the dividers in 72 um
    # pieces, the reference's rsil in 62.5 um pieces.
    yc = block.channel_y0 + 0.25 * tracks
    big = 88
    x0 = x_end + 3.0
    y0 = yc - 36
    x = resistor_field(block, "rppd", x0 + 6.0, y0, 0.5, [
        ["reference_drain", 67, "reference_tap", 67, 42, "reference_0"],
        ["vreg", 72, 72, 72, 72, 72, 72, "vreg_tap", 72, 72, 72, 72, "vss"]])
    resistor_field(block, "rsil", x + 4.0, yc - 31.25, 0.5, [["reference_0"] + [62.5] * 16 + ["vss"]])

    # reservoirs of the level and the reference level in a line; the kit allows at most 5625 um2
    # a MIM, so the level's upper one is two halves
    x = mim_tapped(block, x0, yc, big / 2, big, "sink_level", "vdd")
    x = mim_tapped(block, x + 3.0, yc, big / 2, big, "sink_level", "vdd")
    x = mim_tapped(block, x + 3.0, yc, 50, 50, "sink_level", "vss")
    x = mim_tapped(block, x + 3.0, yc, 42, 42, "reference_level", "vdd")
    mim_tapped(block, x + 3.0, yc, 42, 42, "reference_level", "vss")
    return rows, x_end


# Detector sizes (um): sense units of 8/0.14 in four fingers, the source device at l = 0.5, and the
# tuning legs as lengths of 0.3 um wide PMOS, each behind a 0.6/0.13 switch.
DETECTORS = {
    "lo1": {"units": 2, "source": 6.44, "legs": (2.7, 1.34, 0.67), "tune": "tune_lo"},
    "lo2": {"units": 2, "source": 5.97, "legs": (), "tune": None},
    "hi1": {"units": 1, "source": 4.57, "legs": (4, 2, 1), "tune": "thb"},
    "hi2": {"units": 1, "source": 5.27, "legs": (), "tune": None},
}
SECOND = (4, 8, 4)       # second stage: PMOS width, NMOS width and fingers
COUPLING = (6, 3)        # MIM sides, X to the source gate and sense output to the second stage's
HOLD = (10, 30)          # rhigh lengths from pbias to those gates, 0.5 um wide

# Devices whose gate is a fast node are drawn wide, to space the gate's riser from the drain's and
# keep the Miller coupling of the command gates small.
SERIES = 2.6

# Width of a detector section, set by the MIMs above it
SECTION = 19.0

# Widest PMOS finger of the command and enable gates
GATE_FINGER = 20 / 6


def lock_range(detectors=DETECTORS):
    # The tracks are packed from the pins of a first drawing, then the block is drawn again on them.
    probe = Block("lock_range")
    _lock_range_devices(probe, 200, detectors)
    nets = _lock_range_tracks(pin_spans(probe))
    block = Block("lock_range")
    rows, x_end, band = _lock_range_devices(block, len(nets), detectors)

    track_y, spans, left = close_rows(block, rows, x_end, nets)
    ports = ["x", "ud", "arm", "hold_src2", "hold_snk2", "tune_lo0", "tune_lo1", "tune_lo2", "tune_hi0", "tune_hi1",
             "tune_hi2", "nbias", "src1", "src2", "snk1", "snk2", "in_range", "vdd", "vss"]
    label_ports(block, ports, track_y, spans, rows, left, x_end)
    band_y, band_spans = band
    lo, hi = band_spans["pbias"]
    block.label("pbias", "m4", lo - 0.3, band_y["pbias"] - LINE / 2, hi + 0.3, band_y["pbias"] + LINE / 2)
    return block


def _lock_range_tracks(spans):
    """Track order from the NMOS row up, each group of nets packed onto shared tracks."""
    # A step that flips ud moves the two enable groups in opposite ways, so they lie apart with the
    # static nets between them, and the fast tracks have a static or blank neighbour. The sense
    # outputs sit next to the PMOS row, where most of their pins are.
    rising = ["udb", "srcen_b", "src2en_b", "snken", "snk2en"]
    falling = ["ud", "srcen", "src2en", "snken_b", "snk2en_b"]
    static = ["arm", "hold_src2", "hold_snk2", "nhs", "nhk", "tune_hi0", "tune_hi1", "tune_hi2", "tune_lo0", "tune_lo1",
              "tune_lo2", "thb0", "thb1", "thb2", "nbias", "nse", "nke", "ns2e1", "ns2e2", "nk2e1", "nk2e2", "in_range",
              "nr", "nrn", "ehb1"]
    slots = [("x",), None, ("elo1", "ehi1", "elo2", "ehi2"), None, ("elb1", "elb2", "nk1", "nk2"),
             ("ns1s", "ns2s", "nk1s", "nk2s"), ("ns1", "ns2"), ("src1", "src2", "snk1", "snk2"), None]
    slots += pack(spans, rising) + pack(spans, static) + pack(spans, falling)
    return slots + [None, ("vlo1", "vhi1", "vhi2", "vlo2"), "vdd"]


def _lock_range_devices(block, tracks, detectors):
    widest_p = max(d["source"] for d in detectors.values())
    rows = two_rows(block, 2.0, widest_p, tracks)
    n, p = rows["n"], rows["p"]
    # The gates' PMOS stand on a rail of their own nearer the channel, so that their risers need
    # not cross the height of the source devices.
    q = Row(block, "p", p.rail_y - p.limit + reach(GATE_FINGER), "vdd", 0.0, "m5")
    q.limit = reach(GATE_FINGER)
    n.gate_aside = p.gate_aside = q.gate_aside = True
    gate_spans = []

    def align():
        # pSD regions of neighbours either meet or keep their spacing (pSD.b)
        x = max(n.x, p.x, q.x)
        for row in (p, q, p):
            if 0 < x - row.x < 0.35:
                x = row.x + 0.35
        return x

    def pair(nmos, pmos):
        n.x = q.x = align()
        if nmos:
            n.mos(*nmos)
        if pmos:
            left, right = q.mos(*pmos)
            if gate_spans and left - gate_spans[-1][1] < 1.0:
                gate_spans[-1][1] = right
            else:
                gate_spans.append([left, right])

    def logic():
        # The gates on ud stand together, because ud falls through the LTTC's small pull-down.
        pair(("srcen", "srcen_b", "vss", 0.6, 0.13, 1), ("srcen", "srcen_b", "vdd", 1.2, 0.13, 1))
        pair(("snken", "snken_b", "vss", 1.2, 0.13, 1), ("snken", "snken_b", "vdd", 2.4, 0.13, 1))
        pair(("nse", "arm", "vss", 0.6, 0.13, 1), ("srcen_b", "arm", "vdd", 0.6, 0.13, 1))
        pair(("srcen_b", "ud", "nse", 0.6, 0.13, 1), ("srcen_b", "ud", "vdd", 0.6, 0.13, 1))
        pair(("udb", "ud", "vss", 1.2, 0.13, 1), ("udb", "ud", "vdd", 2.4, 0.13, 1))
        pair(("src2en_b", "ud", "ns2e1", 0.9, 0.13, 1), ("src2en_b", "ud", "vdd", 0.6, 0.13, 1))
        pair(("snken_b", "udb", "nke", 1.2, 0.13, 1), ("snken_b", "udb", "vdd", 0.6, 0.13, 1))
        pair(("snk2en_b", "udb", "nk2e1", 1.8, 0.13, 1), ("snk2en_b", "udb", "vdd", 0.6, 0.13, 1))
        pair(("nke", "arm", "vss", 1.2, 0.13, 1), ("snken_b", "arm", "vdd", 0.6, 0.13, 1))
        pair(("nk2e1", "arm", "nk2e2", 1.8, 0.13, 1), ("snk2en_b", "arm", "vdd", 0.6, 0.13, 1))
        pair(("nk2e2", "nhk", "vss", 1.8, 0.13, 1), ("snk2en_b", "nhk", "vdd", 0.6, 0.13, 1))

        # hold inputs of the second segments' enables
        pair(("nhk", "hold_snk2", "vss", 0.3, 0.13, 1), ("nhk", "hold_snk2", "vdd", 0.6, 0.13, 1))
        pair(("nhs", "hold_src2", "vss", 0.3, 0.13, 1), ("nhs", "hold_src2", "vdd", 0.6, 0.13, 1))

        # in_range, high while neither first detector has tripped; the gates on elo1 and ehi1 sit
        # beside their detectors
        pair(("nrn", "ehb1", "vss", 0.3, 0.13, 1), ("nr", "ehb1", "vdd", 0.3, 0.13, 1))
        pair(("in_range", "nr", "vss", 0.3, 0.13, 1), ("in_range", "nr", "vdd", 0.6, 0.13, 1))

        pair(("ns2e1", "arm", "ns2e2", 0.9, 0.13, 1), ("src2en_b", "arm", "vdd", 0.6, 0.13, 1))
        pair(("ns2e2", "nhs", "vss", 0.9, 0.13, 1), ("src2en_b", "nhs", "vdd", 0.6, 0.13, 1))
        pair(("src2en", "src2en_b", "vss", 0.6, 0.13, 1), ("src2en", "src2en_b", "vdd", 1.2, 0.13, 1))
        pair(("snk2en", "snk2en_b", "vss", 1.2, 0.13, 1), ("snk2en", "snk2en_b", "vdd", 2.4, 0.13, 1))

    # The output PMOS take fingers as wide as the gates' row allows, to keep the extracted device
    # count low; the NAND PMOS on ns keep two fingers, whose shared drain is the smaller.
    def source_command_gate(src, e, elb, ns, nss, enable, nand, out, outward):
        (aw, ang), (pw, png), (ow, ong), (qw, qng) = nand + out
        gates = [((elb, e, "vss", 1, 0.13, 1, 0, SERIES), (elb, e, "vdd", 2, 0.13, 1, 0, SERIES)),
                 ((ns, elb, nss, aw, 0.13, ang, 0, SERIES), (ns, elb, "vdd", pw, 0.13, png, 0, SERIES)),
                 ((nss, enable, "vss", aw, 0.13, ang), (ns, enable, "vdd", 1, 0.13, 1)),
                 ((src, ns, "vss", ow, 0.13, ong, 0, SERIES), (src, ns, "vdd", qw, 0.13, qng, 0, SERIES))]
        for item in gates if outward else reversed(gates):
            pair(*item)

    def sink_command_gate(snk, e, nk, nks, enable, outward):
        gates = [((nk, e, nks, 2, 0.13, 2, 0, SERIES), (nk, e, "vdd", 2, 0.13, 1, 0, SERIES)),
                 ((nks, enable, "vss", 2, 0.13, 2), (nk, enable, "vdd", 0.6, 0.13, 1)),
                 ((snk, nk, "vss", 2, 0.13, 1, 0, SERIES), (snk, nk, "vdd", 4, 0.13, 2, 0, SERIES))]
        for item in gates if outward else gates[1:] + gates[:1]:
            pair(*item)

    # Each detector's first and second stages in a section, its sense device in the middle and
    # its second stage at the end that faces its command gate. The order src1 | lo1 hi1 | snk1
    # enables snk2 | hi2 lo2 | src2 keeps the four sense devices mirrored about the centre of the
    # X track, every second-stage output within a few devices of its gates, and the sink enables,
    # one gate longer than the source enables, short. The source gates, the second
    # stage's gate and the sense output's link to its MIM go up to the band above the PMOS row.
    rs, rn, rng = SECOND
    sections = []

    def detector(name, inward):
        spec = detectors[name]
        x0 = align()
        v, e, g, h = "v" + name, "e" + name, "g" + name, "p" + name
        groups = [[(v, g, "vdd", spec["source"], 0.5, 1)]]
        # Each tuning switch stands beside its leg, so that their middle node is a short Metal1 strap.
        for k, leg in enumerate(spec["legs"]):
            groups.append([(f"s{name}{k}", f"{spec['tune']}{k}", "vdd", 0.6, 0.13, 1),
                           (v, g, f"s{name}{k}", 0.3, leg, 1)])
        groups.append([(e, h, "vdd", rs, 0.5, 1)])
        p.x = q.x = x0
        for group in reversed(groups) if inward else groups:
            for item in group:
                p.mos(*item)
                if item[2] != "vdd":
                    p.join(item[2], drain, p.strips[0])
                if item[0] == v and item[1] == g and item[2] == "vdd":
                    source_drain = block.pins[-2][1:3]
                drain = p.strips[-1]
        width = max(SECTION, p.x - x0)
        if 0 < x0 + width - p.x < 0.35:
            width = p.x - x0 + 0.35
        fingers = 4 * spec["units"]
        sense = Row.span(0.14, fingers, 1) - GAP
        n.x = x0 + (width - sense) / 2
        n.mos(v, "x", "vss", 8 * spec["units"], 0.14, fingers, dummies=1)
        n.x = x0 + GAP if inward else x0 + width - Row.span(0.14, rng)
        n.mos(e, v, "vss", rn, 0.14, rng)
        n.x = p.x = q.x = x0 + width
        sections.append((name, x0, x0 + width, source_drain, inward))

    source_command_gate("src1", "elo1", "elb1", "ns1", "ns1s", "srcen", ((4, 2), (4, 2)), ((6, 3), (10, 3)), False)
    pair(("nr", "elo1", "nrn", 0.3, 0.13, 1, 0, SERIES), ("nr", "elo1", "vdd", 0.3, 0.13, 1))
    # X climbs to the band through a gap of its own
    x_link = align() + 0.5
    n.x = p.x = q.x = x_link + 0.5
    detector("lo1", True)
    for k in range(3):
        pair((f"thb{k}", f"tune_hi{k}", "vss", 0.3, 0.13, 1), (f"thb{k}", f"tune_hi{k}", "vdd", 0.6, 0.13, 1))
    detector("hi1", False)
    pair(("ehb1", "ehi1", "vss", 0.3, 0.13, 1, 0, SERIES), ("ehb1", "ehi1", "vdd", 0.3, 0.13, 1, 0, SERIES))
    sink_command_gate("snk1", "ehi1", "nk1", "nk1s", "snken", True)
    logic()
    sink_command_gate("snk2", "ehi2", "nk2", "nk2s", "snk2en", False)
    detector("hi2", True)
    detector("lo2", False)
    source_command_gate("src2", "elo2", "elb2", "ns2", "ns2s", "src2en", ((6, 3), (6, 2)), ((12, 6), (20, 6)), True)
    x_end = max(n.x, p.x, q.x)

    # the gates' rail, tied to the main one at each end of a run
    for left, right in gate_spans:
        q.close(left - 0.25, right + 0.25)
        for x in (left - 0.25, right - 0.05):
            block.rect("m1", x, q.rail_y + 0.5, x + 0.3, p.rail_y + 0.5)

    # nbias passes the detector by: a labelled stub keeps the port
    block.pins.append(("nbias", x_end - 1.0, block.channel_y0, "m4", "m4", 0))

    band = _lock_range_band(block, p, sections, x_link)
    return rows, x_end, band


def _lock_range_band(block, p, sections, x_link):
    """The coupling MIMs and the rhigh that hold the source gates, on a band of tracks above the
    PMOS row; returns the band's track heights and spans."""
    names = [name for name, *_ in sections]
    moving = {prefix + name for prefix in "gp" for name in names}
    pins = [(net, x, y, layer, "m3", 0) for net, x, y, layer, *_ in block.pins if net in moving]
    block.pins = [pin for pin in block.pins if pin[0] not in moving]

    y0 = p.rail_y + 1.0 + 0.6
    # Each gate track lies beside a net that moves the same way, and pbias is kept clear of X.
    order = [("pbias",), None, tuple("v" + name for name in names), tuple("p" + name for name in names), None,
             tuple("g" + name for name in names), ("x",)]
    slot_y = {net: y0 + 0.5 * (k + 0.5) for k, slot in enumerate(order) for net in slot or ()}

    # sense output up to its MIM from the source device's drain
    for name, x0, x1, (dx, dy), inward in sections:
        pins.append(("v" + name, dx, dy, "m2", "m3", 0))

    # MIMs, the second stage's on the source device's side
    big, small = COUPLING
    mim_y = y0 + 0.5 * len(order) + 1.2
    top = mim_y + big + 1.2
    for name, x0, x1, (dx, dy), inward in sections:
        if inward:
            places = ((x0 + 1.0, big, "g", "x"), (x1 - 1.0 - small - 2.84, small, "p", "v"))
        else:
            places = ((x0 + 1.0, small, "p", "v"), (x1 - 1.0 - big - 2.84, big, "g", "x"))
        for mx, side, upper, lower in places:
            first = len(block.pins)
            mim_tapped(block, mx, mim_y + side / 2, side, side, upper + name, lower if lower == "x" else lower + name)
            pins += block.pins[first:]
            del block.pins[first:]

    # rhigh from pbias to each gate, packed on levels above the MIMs, each moved along until its
    # risers keep clear of the others
    lines = _lock_range_lines(pins, slot_y)
    resistors = []
    for name, x0, x1, _, inward in sections:
        resistors.append((x0 + 1.5, HOLD[0], "g" + name))
        resistors.append((x0 + 3.0, HOLD[1], "p" + name))
    levels = []
    for rx, length, net in sorted(resistors):
        for shift in [0.25 * k for k in range(40)]:
            x = rx + shift
            k = next((k for k, right in enumerate(levels) if x - 0.61 >= right + 1.0), len(levels))
            y = top + 2.0 * k + 0.25
            ends = [(net, x - 0.28, y), ("pbias", x + length + 0.28, y)]
            new = _lock_range_lines([(end, hx, hy, "m1", "m3", 0) for end, hx, hy in ends], slot_y)
            if not any(_lock_range_meet(line, other) for line in new for other in lines):
                break
        else:
            raise AssertionError(f"no room for the rhigh of {net}")
        if k == len(levels):
            levels.append(0)
        levels[k] = x + length + 0.61
        lines += new
        heads = rhigh(block, x, y - 0.25, 0.5, length)
        for net_end, (hx, hy) in zip((net, "pbias"), heads):
            pins.append((net_end, hx, hy, "m1", "m3", 0))

    # X down to the channel
    pins.append(("x", x_link, slot_y["x"], "m4", "m4", 0))
    block.pins.append(("x", x_link, slot_y["x"], "m4", "m5", 0))

    _lock_range_check(pins, slot_y)
    main = block.pins
    block.pins = pins
    track_y, spans = channel(block, order, y0, {}, {})
    block.pins = main
    return track_y, spans


def _lock_range_lines(pins, slot_y):
    """Risers of band pins as (metal, x, low, high, net)."""
    return [(vertical, x, min(y, slot_y[net]) - 0.16, max(y, slot_y[net]) + 0.16, net)
            for net, x, y, layer, vertical, _ in pins if vertical != "m4"]


def _lock_range_meet(line, other):
    """Two risers on one metal closer than a pad and its spacing, unless they are one."""
    metal, x, lo, hi, net = line
    other_metal, ox, olo, ohi, other_net = other
    if metal != other_metal or abs(x - ox) >= 0.7 or lo >= ohi + 0.25 or olo >= hi + 0.25:
        return False
    return not (net == other_net and abs(x - ox) < 1e-6)


def _lock_range_check(pins, slot_y):
    lines = _lock_range_lines(pins, slot_y)
    for k, line in enumerate(lines):
        for other in lines[k + 1:]:
            assert not _lock_range_meet(line, other), (line, other)


BLOCKS = {"coupling_cap": coupling_cap, "lttc": lttc, "strongarm": strongarm, "sink_array": sink_array,
          "lock_range": lock_range}


def main(names):
    os.makedirs(OUT, exist_ok=True)
    for name in names or BLOCKS:
        BLOCKS[name]().write(os.path.join(OUT, name + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
