"""Coprail's analog core, one function a block; writes build/gds/CELL.gds."""

import os
import sys

from devices import Block, close_rows, label_ports, mim, mim_tapped, rhigh_tapped, two_rows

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
    nets = ["x", "c1", "close", "closeb", "c2", "vg", "pbias", "nbias", "rst", "arm", "in_range", "irb",
            "setb", "set", "ns1", "q", "qb", "nl1", "pl1", "nd1", "ud", "nu1", "vdd", "vss"]
    rows = two_rows(block, 2.0, 4.0, len(nets))
    n, p = rows["n"], rows["p"]

    # bias and release logic, NMOS and PMOS of a gate above each other
    logic = [
        (("nbias", "nbias", "vss", 2, 0.5, 1), ("pbias", "pbias", "vdd", 4, 0.5, 1)),
        (("pbias", "nbias", "vss", 4, 0.5, 1), None),
        (("irb", "in_range", "vss", 0.3, 0.13, 1), ("irb", "in_range", "vdd", 0.6, 0.13, 1)),
        (("setb", "arm", "ns1", 0.6, 0.13, 1), ("setb", "arm", "vdd", 0.6, 0.13, 1)),
        (("ns1", "irb", "vss", 0.6, 0.13, 1), ("setb", "irb", "vdd", 0.6, 0.13, 1)),
        (("set", "setb", "vss", 0.3, 0.13, 1), ("set", "setb", "vdd", 0.6, 0.13, 1)),
        (("qb", "set", "nl1", 0.6, 0.13, 1), ("qb", "rst", "vdd", 0.6, 0.13, 1)),
        (("qb", "q", "nl1", 0.6, 0.13, 1), ("pl1", "set", "vdd", 1.2, 0.13, 1)),
        (("nl1", "rst", "vss", 0.6, 0.13, 1), ("qb", "q", "pl1", 1.2, 0.13, 1)),
        (("q", "qb", "vss", 0.3, 0.13, 1), ("q", "qb", "vdd", 0.6, 0.13, 1)),
        (("closeb", "rst", "nd1", 0.6, 0.13, 1), ("closeb", "rst", "vdd", 0.6, 0.13, 1)),
        (("nd1", "qb", "vss", 0.6, 0.13, 1), ("closeb", "qb", "vdd", 0.6, 0.13, 1)),
        (("close", "closeb", "vss", 0.3, 0.13, 1), ("close", "closeb", "vdd", 0.6, 0.13, 1)),
        (("ud", "c2", "vss", 0.3, 0.13, 1), ("ud", "c2", "nu1", 1, 0.13, 1)),
        (("ud", "close", "vss", 0.3, 0.13, 1), ("nu1", "close", "vdd", 1, 0.13, 1)),
        (("c2", "close", "vss", 0.3, 0.13, 1), ("c2", "close", "vg", 1, 0.13, 1)),
    ]
    for nmos, pmos in logic:
        x = max(n.x, p.x)
        n.x = p.x = x
        n.mos(*nmos)
        if pmos:
            p.mos(*pmos)

    # reset switch, then the centre inverter on its own axis, then the gain stage
    x = max(n.x, p.x)
    n.x = p.x = x
    n.mos("c1", "close", "x", 0.5, 0.13, 1)
    p.mos("c1", "closeb", "x", 0.5, 0.13, 1)
    x = max(n.x, p.x)
    n.x = x
    left, right = n.mos("c1", "x", "vss", 8, 0.14, 4, dummies=1)
    axis = (left + right) / 2
    p.x = axis - 0.8
    p.mos("c1", "pbias", "vdd", 4, 0.5, 1)
    x = max(n.x, p.x)
    n.x = p.x = x
    n.mos("c2", "c1", "vss", 8, 0.14, 4, dummies=1)
    p.mos("vg", "pbias", "vdd", 4, 0.5, 1)
    x_end = max(n.x, p.x)

    # bias resistor and reservoirs beside the channel
    yc = block.channel_y0 + 0.25 * len(nets)
    x = mim_tapped(block, x_end + 2.0, yc, 8, 8, "pbias", "vdd")
    x = mim_tapped(block, x + 1.5, yc, 8, 8, "nbias", "vss")
    rhigh_tapped(block, x + 2.0, yc, 0.5, 14, ("vdd", "nbias"))

    track_y, spans, left = close_rows(block, rows, x_end, nets)
    label_ports(block, ["x", "rst", "arm", "in_range", "ud", "pbias", "nbias", "vdd", "vss"],
                track_y, spans, rows, left, x_end)
    return block


BLOCKS = {"coupling_cap": coupling_cap, "lttc": lttc}


def main(names):
    os.makedirs(OUT, exist_ok=True)
    for name in names or BLOCKS:
        BLOCKS[name]().write(os.path.join(OUT, name + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
