"""Coprail's analog core, one function a block; writes build/gds/CELL.gds."""

import os
import sys

from devices import (ACTIV_START, GAP, SHARE_GAP, Block, Row, close_rows, label_ports, mim, mim_tapped, pack, pin_spans,
                     resistor_field, rhigh_tapped, two_rows)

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
    p.x = (left + right) / 2 - 0.8
    p.mos("c1", "pbias", "vdd", 4, 0.5, 1)
    n.x = max(n.x, p.x)
    left, right = n.mos("x", "weak", "c1", 0.15, 80, 1)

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


# Detector sizes: sense units of 8/0.14 in four fingers, source and tuning legs (um, l = 0.5), and the
# second stage as PMOS width, NMOS width and NMOS fingers.
DETECTORS = {
    "lo1": {"units": 2, "source": 4.52, "legs": (0.6, 1.2, 2.4), "tune": "tune_lo", "second": (1, 2, 1)},
    "lo2": {"units": 2, "source": 3.52, "legs": (0.4, 0.8, 1.6), "tune": "tune_lo", "second": (1, 2, 1)},
    "hi1": {"units": 1, "source": 3.2, "legs": (0.6, 1.2, 2.4), "tune": "thb", "second": (2, 4, 2)},
    "hi2": {"units": 1, "source": 4.68, "legs": (1.2, 2.4, 4.8), "tune": "thb", "second": (2, 4, 2)},
}


# Devices whose gate is a second-stage output or a sink gate's middle node are drawn wide, to space
# the gate's riser from the drain's and keep the Miller coupling of the command gates small. Only
# the source gates stand between the sense devices, so the sink gates are wide throughout.
SERIES = 2.6


def lock_range(detectors=DETECTORS, source_command=(6, 3), sink_command=(2, 2), sink_output=(4, 2)):
    """Command gate sizes as (w, fingers): the source NAND's PMOS, the sink NAND's NMOS, the sink
    output inverter's PMOS."""
    # The tracks are packed from the pins of a first drawing, then the block is drawn again on them.
    probe = Block("lock_range")
    _lock_range_devices(probe, 200, detectors, source_command, sink_command, sink_output)
    nets = _lock_range_tracks(pin_spans(probe))
    block = Block("lock_range")
    rows, x_end = _lock_range_devices(block, len(nets), detectors, source_command, sink_command, sink_output)

    track_y, spans, left = close_rows(block, rows, x_end, nets)
    ports = ["x", "ud", "arm", "hold_src2", "hold_snk2", "tune_lo0", "tune_lo1", "tune_lo2", "tune_hi0", "tune_hi1",
             "tune_hi2", "pbias", "nbias", "src1", "src2", "snk1", "snk2", "in_range", "vdd", "vss"]
    label_ports(block, ports, track_y, spans, rows, left, x_end)
    return block


def _lock_range_tracks(spans):
    """Track order from the NMOS row up; the logic's own nets then fill the tracks where they fit."""
    # The starved stages' outputs and the sink gates' middle nodes lie between blank or static
    # tracks, since a switching neighbour (nr beside vlo1) added a few fF. in_range's own nets stay
    # well above X, where nr had moved the lower edge by 0.5 mV.
    names = ["lo1", "hi1", "hi2", "lo2"]
    slots = [["x"], [None], ["vss"], [None], ["nk1s", "nk2s"], ["src2en_b"], [None],
             ["elo1", "ehi1", "elo2", "ehi2"], [None], ["snk2en"], ["nk1", "nk2"], ["srcen_b"],
             ["src1", "src2", "snk1", "snk2", "in_range"], ["snken"], ["nr"], ["nrn"], ["ehb1"],
             ["v" + name for name in names],
             ["ns1", "ns2"],
             ["tune_lo0"], ["tune_lo1"], ["tune_lo2"], ["thb0"], ["thb1"], ["thb2"], ["pbias"]]
    logic = ["ud", "udb", "arm", "hold_src2", "hold_snk2", "nhs", "nhk", "snken_b", "snk2en_b", "tune_hi0",
             "tune_hi1", "tune_hi2", "nbias", "nse", "nke", "ns2e1", "ns2e2", "nk2e1", "nk2e2"]
    for net in logic:
        lo, hi = spans[net]
        for slot in slots[4:]:
            if all(lo - spans[other][1] >= SHARE_GAP or spans[other][0] - hi >= SHARE_GAP
                   for other in slot if other in spans):
                slot.append(net)
                break
        else:
            slots.append([net])
    return [tuple(slot) for slot in slots] + ["vdd"]


def _lock_range_devices(block, tracks, detectors, source_command, sink_command, sink_output):
    widest_p = max(max(d["source"], *d["legs"], d["second"][0]) for d in detectors.values())
    widest_p = max(widest_p, source_command[0] / source_command[1], sink_output[0] / sink_output[1])
    rows = two_rows(block, 2.0, widest_p, tracks)
    n, p = rows["n"], rows["p"]
    n.gate_aside = p.gate_aside = True

    def pair(nmos, pmos):
        x = max(n.x, p.x)
        n.x = p.x = x
        if nmos:
            n.mos(*nmos)
        if pmos:
            p.mos(*pmos)

    # tuning inverters and direction enables
    for k in range(3):
        pair((f"thb{k}", f"tune_hi{k}", "vss", 0.3, 0.13, 1), (f"thb{k}", f"tune_hi{k}", "vdd", 0.6, 0.13, 1))
    pair(("udb", "ud", "vss", 0.3, 0.13, 1), ("udb", "ud", "vdd", 0.6, 0.13, 1))
    pair(("srcen_b", "ud", "nse", 0.6, 0.13, 1), ("srcen_b", "ud", "vdd", 0.6, 0.13, 1))
    pair(("nse", "arm", "vss", 0.6, 0.13, 1), ("srcen_b", "arm", "vdd", 0.6, 0.13, 1))
    pair(("snken_b", "udb", "nke", 0.6, 0.13, 1), ("snken_b", "udb", "vdd", 0.6, 0.13, 1))
    pair(("nke", "arm", "vss", 0.6, 0.13, 1), ("snken_b", "arm", "vdd", 0.6, 0.13, 1))
    pair(("snken", "snken_b", "vss", 0.6, 0.13, 1), ("snken", "snken_b", "vdd", 1.2, 0.13, 1))

    # second segments' enables with their hold inputs
    pair(("nhs", "hold_src2", "vss", 0.3, 0.13, 1), ("nhs", "hold_src2", "vdd", 0.6, 0.13, 1))
    pair(("nhk", "hold_snk2", "vss", 0.3, 0.13, 1), ("nhk", "hold_snk2", "vdd", 0.6, 0.13, 1))
    pair(("src2en_b", "ud", "ns2e1", 0.9, 0.13, 1), ("src2en_b", "ud", "vdd", 0.6, 0.13, 1))
    pair(("ns2e1", "arm", "ns2e2", 0.9, 0.13, 1), ("src2en_b", "arm", "vdd", 0.6, 0.13, 1))
    pair(("ns2e2", "nhs", "vss", 0.9, 0.13, 1), ("src2en_b", "nhs", "vdd", 0.6, 0.13, 1))
    pair(("snk2en_b", "udb", "nk2e1", 0.9, 0.13, 1), ("snk2en_b", "udb", "vdd", 0.6, 0.13, 1))
    pair(("nk2e1", "arm", "nk2e2", 0.9, 0.13, 1), ("snk2en_b", "arm", "vdd", 0.6, 0.13, 1))
    pair(("nk2e2", "nhk", "vss", 0.9, 0.13, 1), ("snk2en_b", "nhk", "vdd", 0.6, 0.13, 1))
    pair(("snk2en", "snk2en_b", "vss", 0.6, 0.13, 1), ("snk2en", "snk2en_b", "vdd", 1.2, 0.13, 1))

    # in_range, high while neither first detector has tripped; the gates on elo1 and ehi1 sit
    # beside their detectors
    pair(("nrn", "ehb1", "vss", 0.3, 0.13, 1), ("nr", "ehb1", "vdd", 0.3, 0.13, 1))
    pair(("in_range", "nr", "vss", 0.3, 0.13, 1), ("in_range", "nr", "vdd", 0.6, 0.13, 1))

    def source_command_gate(src, e, ns, enable, outward):
        sw, sng = source_command
        gates = [((src, e, "vss", 0.6, 0.13, 1), (src, e, ns, sw, 0.13, sng, 0, SERIES)),
                 ((src, enable, "vss", 0.6, 0.13, 1), (ns, enable, "vdd", sw, 0.13, sng))]
        for item in gates if outward else reversed(gates):
            pair(*item)

    def sink_command_gate(snk, e, nk, nks, enable, outward):
        kw, kng = sink_command
        ow, ong = sink_output
        gates = [((nk, e, nks, kw, 0.13, kng, 0, SERIES), (nk, e, "vdd", 0.6, 0.13, 1, 0, SERIES)),
                 ((nks, enable, "vss", kw, 0.13, kng), (nk, enable, "vdd", 0.6, 0.13, 1)),
                 ((snk, nk, "vss", 1, 0.13, 1, 0, SERIES), (snk, nk, "vdd", ow, 0.13, ong, 0, SERIES))]
        for item in gates if outward else gates[1:] + gates[:1]:
            pair(*item)

    # Each detector's first and second stages in a section of one width, its sense device in the
    # middle and its second stage at the end that faces its command gate. The order snk1 | hi1 lo1 |
    # src1 src2 | lo2 hi2 | snk2 keeps the four sense devices mirrored about the centre of the X track
    # and every second-stage output within a few devices of its gates.
    section = 8 * Row.span(0.5, 1)

    def detector(name, inward):
        spec = detectors[name]
        x0 = max(n.x, p.x)
        v, e = "v" + name, "e" + name
        rs, rn, rng = spec["second"]
        # Each tuning switch stands left of its leg, so that their middle node is a short Metal1 strap.
        groups = [[(v, "pbias", "vdd", spec["source"], 0.5, 1)]]
        for k, leg in enumerate(spec["legs"]):
            groups.append([(f"s{name}{k}", f"{spec['tune']}{k}", "vdd", 0.6, 0.13, 1),
                           (v, "pbias", f"s{name}{k}", leg, 0.5, 1)])
        groups.append([(e, "pbias", "vdd", rs, 0.5, 1)])
        p.x = x0
        for group in reversed(groups) if inward else groups:
            for item in group:
                p.mos(*item)
                if item[2] != "vdd":
                    p.join(item[2], drain, p.strips[0])
                drain = p.strips[-1]
        fingers = 4 * spec["units"]
        sense = Row.span(0.14, fingers, 1) - GAP
        n.x = x0 + (section - sense) / 2
        n.mos(v, "x", "vss", 8 * spec["units"], 0.14, fingers, dummies=1)
        n.x = x0 + GAP if inward else x0 + section - Row.span(0.14, rng)
        n.mos(e, v, "vss", rn, 0.14, rng)
        n.x = p.x = x0 + section

    n.x = p.x = max(n.x, p.x) + 1.0
    sink_command_gate("snk1", "ehi1", "nk1", "nk1s", "snken", False)
    pair(("ehb1", "ehi1", "vss", 0.3, 0.13, 1, 0, SERIES), ("ehb1", "ehi1", "vdd", 0.3, 0.13, 1, 0, SERIES))
    detector("hi1", True)
    detector("lo1", False)
    pair(("nr", "elo1", "nrn", 0.3, 0.13, 1, 0, SERIES), ("nr", "elo1", "vdd", 0.3, 0.13, 1))
    source_command_gate("src1", "elo1", "ns1", "srcen_b", True)
    source_command_gate("src2", "elo2", "ns2", "src2en_b", False)
    detector("lo2", True)
    detector("hi2", False)
    sink_command_gate("snk2", "ehi2", "nk2", "nk2s", "snk2en", True)
    x_end = max(n.x, p.x)

    # nbias passes the detector by: a labelled stub keeps the port
    block.pins.append(("nbias", x_end - 1.0, block.channel_y0, "m4", "m4", 0))
    return rows, x_end


BLOCKS = {"coupling_cap": coupling_cap, "lttc": lttc, "strongarm": strongarm, "sink_array": sink_array,
          "lock_range": lock_range}


def main(names):
    os.makedirs(OUT, exist_ok=True)
    for name in names or BLOCKS:
        BLOCKS[name]().write(os.path.join(OUT, name + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
