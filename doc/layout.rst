Layout of the analog core
=========================

Five blocks of the proportional path and the integral loop are drawn: the coupling capacitor, the
LTTC comparator, the StrongARM, the NMOS sink stage and the lock-range detector. The coarse and
fine arrays are not drawn yet. ``make layout`` runs ``layout/blocks.py``, which writes
``build/gds/CELL.gds`` for each block (never committed). ``layout/devices.py`` is the device
helper: multi-finger MOS with shared diffusion and optional tied dummies, rails with their
substrate and well taps, cap_cmim, rhigh, via stacks, and pins with their labels. Dimensions and
layer numbers come from the kit's KLayout PCells and its DRC deck.

.. image:: layout_core.png

The picture is made from the GDS by ``tools/plot_layout.py`` (``make layout-plot``).

Drawing style
-------------

Every MOS block is two rows facing each other across a routing channel. The NMOS row stands on a
vss rail of Metal1 over a ptap stripe, the PMOS row hangs from a vdd rail over an ntap stripe in one
NWell. A device has its gates strapped in poly on the channel side, its drains joined by a Metal2
bar over the diffusion and its sources either run into the rail or joined by a Metal1 bar on the
rail side. Each terminal that is not on the rail climbs on its own column (Metal3 from the NMOS row,
Metal5 from the PMOS row) to one Metal4 track a net in the channel, so no two nets can cross on one
layer. vss and vdd get a track of their own where a gate or a MIM plate needs them, linked to the
rail at the left end. MIMs and the bias resistor sit beside the channel. Every port is labelled
on metal in the top cell: signals on their Metal4 track, supplies on their rail, the coupling
capacitor's x on its TopMetal1 plate and vreg on its Metal5 plate.

The track order is chosen per block. X always takes the lowest track with a blank track and vss
beside it, so no high-gain node couples onto it. Nets whose pins are mostly in the PMOS row take
the tracks next to it: risers across the whole channel had doubled the wiring on the detector's
first stages.

In the detector the channel is kept short, because every riser of a fast node crosses it. Nets
whose pins lie apart share one track (``pack()`` in the helper, or a list of nets for one track in
the order), so the logic on the left and the four detectors on the right use the same tracks. A
node that joins only two neighbours in one row, such as a tuning switch and its leg, is a Metal1
strap on the rail side and takes no track (``Row.join()``). The detector's rows also draw each
gate's column at the device's end (``gate_aside``), away from the drain's, and the devices whose
gate is a second-stage output are drawn 2.6 um wide. Risers of a gate and its drain at the
minimum pitch had put up to 6 fF of Miller coupling on the second stages' outputs.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Block
     - Size (um)
     - Floorplan and matching
   * - coupling_cap
     - 37.7 x 37.7
     - One 36.5 um square cap_cmim. The top plate (TopMetal1 through the Vmim array) is X and
       carries its label, so X has no wire at all; the bottom plate is Metal5 on VREG, which takes
       the plate's substrate parasitic.
   * - lttc
     - 88.4 x 27.7
     - Bias, release latch and switch drive on the left, each NMOS under its PMOS. The centre
       inverter's sense device (four fingers) has a tied dummy finger at each end and its starve
       device stands above it on the same axis, the X column; the reset switch and the gain-stage
       replica sit either side. The two 8 um reservoirs and the 14 um rhigh follow on the right.
   * - strongarm
     - 96.9 x 41.2
     - Input pair as A B, tail, B A in units of four fingers with a dummy at each end of the group,
       and the latch pair split A B and B A around it, so both pairs share their centroid on the
       axis. Every other device has its mirror image across the axis except the output gate (left
       end) and the clock buffer (right end), the only devices without a partner. The tracks of
       the paired nodes are of one length and in mirror order, the inputs take the two tracks next
       to the NMOS row, and blank tracks separate the latch, drain and output nodes. Every device
       is drawn 3.2 um wide to space the risers of its terminals, which keeps the coupling between
       the two latch nodes small. The 40 um VREF reservoir is on the right.
   * - sink_array
     - 65.1 x 13.2
     - snk1's buffer and 11-finger power device, then snk2's buffer and 66-finger device, all on
       one vss rail. ``sink_array()`` takes both segments' and both buffers' widths and fingers.
   * - lock_range
     - 147.1 x 27.0
     - The tuning inverters, the direction and hold enables and the rest of in_range on the left,
       then snk1's gate, hi1, lo1, src1's and src2's gates, lo2, hi2 and snk2's gate. Each detector
       is a section of one width with its sense device (eight or four fingers, a tied dummy finger
       at each end) in the middle under its source and tuning legs, and its second stage at the
       end that faces its command gate, so the four sense devices lie mirrored about the centre of
       the X track. The in_range inputs on elo1 and ehi1 sit beside their detectors. The channel has
       27 tracks,
       and only the bias, tuning, enable, port and logic nets use tracks that span more than one
       section. ``lock_range()`` takes the detector sizes and the command gate sizes.

The dummies are drawn as real fingers with gate, source and drain on the rail, which LVS drops as
shorted devices, so no schematic changed.

Sign-off of each block
----------------------

Each drawn block has its own configuration of kind analog (``signoff/BLOCK.toml``) with the three
corners of the specification and one row on that block alone, simulated on its extracted netlist
with its next stages as schematic loads. The figures are from ``signoff run -j 2
signoff/BLOCK.toml`` on the layout of the commit that brought this page.

.. list-table::
   :header-rows: 1
   :widths: 14 26 12 12 12 12 12

   * - Block
     - Row (bench)
     - Limit
     - Typical
     - Slow
     - Fast
     - Verdict
   * - coupling_cap
     - X over VREG for a 5 mV step, comparator and detector on X (``coupling_ratio.sp``)
     - 0.95 min
     - 0.858
     - 0.852
     - 0.866
     - OPEN
   * - lttc
     - lttc_reset from either rail (``lttc_block.sp``)
     - 100 ns max
     - 38.4
     - 93.7
     - 19.7
     - PASS
   * - strongarm
     - decision at 1 mV either way about the trip point (``strongarm.sp``)
     - 2000 ps max
     - 1003
     - none
     - 811
     - OPEN
   * - sink_array
     - snk1 plus snk2 at VREG 1.0 V (``sink_current.sp``)
     - 21 mA min
     - 29.9
     - 21.0
     - 37.7
     - PASS
   * - lock_range
     - both window edges, furthest from 19 mV (``window_edges.sp``)
     - 5 mV max
     - 1.48
     - 4.11
     - 3.62
     - PASS

DRC and LVS are clean on all five, and the planted fault of the coupling capacitor's
configuration (``tests/faults/layout_no_vmim.patch``, the Vmim array drawn on the MIM layer) is
caught by LVS. The runs took 30, 47, 108, 16 and 175 s of CPU in the order of the table.

The rows that miss stand in ``signoff/pending``. The coupling ratio is 0.859 on the schematic as
well: the comparator and detector at their trip point load X with about 330 fF once their Miller
charge is counted, against the plan's 100 fF. At slow the drawn StrongARM keeps 10.1 mV of
hysteresis (1.1 mV at typical, -0.4 mV at fast), because the weaker precharge does not restore
the latch nodes within the 2 ns, so it makes no decision at 1 mV there. Its systematic offset is
-2.3 mV at typical and slow and -3.0 mV at fast, against 0 on the schematic. The redrawn
detector's edges are 19.8 and 17.5 mV at typical, 17.5 and 14.9 mV at slow and 22.6 and 21.9 mV
at fast (lower and upper), against 23.0 and 21.4 mV on the schematic at fast. The failure notes
have the details.

Whole circuit
-------------

The drawn blocks are not yet put back into the whole circuit. With a ``[[cell]]`` entry for each
in ``signoff/coprail.toml`` the whole-circuit benches simulate their extracted netlists
(capacitance only), and on the first drawing of the detector the regulator bench at typical gave
284.9 mV of undershoot, 181.9 mV of overshoot and 178.9 ns of recovery, because the path from X to
the segment current took 1595 and 2294 ps. The figures below were taken with those entries in
place. They were then taken out again, and ``cells/coprail_core.spice`` got its estimated wire loads
back, so the whole-circuit rows are judged on the schematic until the detector's path is near the
schematic's (``whole_circuit_extracted`` in ``signoff/pending``). The block benches (``lttc.sp``,
``window.sp``) add their own estimated wire loads in the deck.

The extracted wiring on X is 7.7 fF in the coupling capacitor (5.2 fF to the substrate and 2.6 fF to
VREG), 8.4 fF in the LTTC (2.9 fF to closeb, 1.9 fF to vss) and 10.6 fF in the detector (7.6 fF to
vss, 0.8 fF to src2en_b and about 1.3 fF to the first stages' outputs), 27 fF in all against the
former 5 fF estimate. The detector's X track is 64 um long, because the source gates stand
between lo1 and lo2.

Against the schematic, one run of each block bench of that configuration at typical
(``signoff sim signoff/coprail.toml window --corner typical``, and the same for ``lttc``, each also
with ``--schematic``) gave:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure (typical)
     - Schematic
     - Drawn blocks extracted
   * - lower window edge at VREG
     - 19.9 mV
     - 21.8 mV
   * - upper window edge at VREG
     - 16.9 mV
     - 15.3 mV
   * - second lower and upper edges
     - 37.5 and 47.3 mV
     - 39.8 and 45.9 mV
   * - X to 90% of S1's current
     - 853 ps
     - 1167 ps
   * - X to 90% of snk1's current
     - 898 ps
     - 1362 ps
   * - LTTC and detector current
     - 382 uA
     - 382 uA
   * - lttc_reset (from high, from low)
     - 38.4 ns (22.4, 38.4)
     - 38.4 ns (22.3, 38.4)

The window run took 106 s of CPU and the LTTC run 17 s. The LTTC figures are from the layout before
the detector was redrawn, which does not change them. The lower edge is 1.9 mV out, about what the
extracted X of the LTTC and the coupling capacitor gave before the detector was redrawn (it moves
the centre). The proportional path takes 1167 ps from X to S1's current and 1362 ps to snk1's, 37%
and 52% more than on the schematic. The detector's fast nodes still carry 5 to 14 fF of wiring each
in the netlist of ``signoff run -j 2 signoff/lock_range.toml`` (vlo1 14.0, vhi1 11.7, elo1 9.2, ehi1
11.3 and nk1 10.4 fF), of which 3 to 5 fF on each sense output is the sense device's own strips
beside its vss fingers. The whole-circuit regulator and regulation benches were not run on the drawn
blocks.
