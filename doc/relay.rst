Proportional path as a relay
============================

After a load step the proportional segments carry VREG back towards the window with a net
current, the segment set's current less the step. When X passes the second edge on its way back,
the second segment keeps conducting for its turn-off delay, and the rail travels on by

    travel = (set current - 19 mA) x turn-off delay / 200 pF

That travel must stay below the distance from the second edge to the opposite first edge, or the
opposite segment fires and source and sink drive one another with no load error left. The first
cut broke the rule at typical and fast (turn-off up to 2.7 ns, sets of 34 and 53 mA), and the rail
rang between 0.90 and 1.09 V after each step.

Two changes close it. Every detector stage now pushes and pulls, so the turn-off is about as long
as the turn-on instead of two to three times it, and the segments take their on-level from replica
loops, so each set stays within 1.3 of its slow current (21.5 to 27.3 mA at 1.0 V). The current is taken at
the second edge's own VREG, about 30 mV off 1.0 V, where the source has more headroom than at
1.0 V. The last two columns check the first segment alone: S1 or snk1 must carry VREG less than 70%
of the full window in its own turn-off delay.

.. include:: relay_table.rst

The rule holds in both directions at every corner with 7 to 27 mV to spare. The slow source side is
the tightest, because its set gains most from the extra headroom at the second edge (24.8 against
21.6 mA at 1.0 V). In the regulator bench on the same commit the
highest VREG after the 1 to 20 mA step is 39.7, 21.1 and 57.0 mV above VREF at typical, slow and
fast, against 88.8 mV at typical in the first cut (``signoff sim signoff/coprail.toml regulator
--corner C``). The rail still relays within one direction: after the up step S2 switches on and off
a few times while the code takes the load over, and after the down step snk2 does the same, each
time without reaching the opposite first edge.

The table is remade by ``make relay RUN="..."``, which runs the window and proportional-unit benches
at the three corners and writes ``doc/relay_table.rst``. It is taken on the schematic with the
first drawing's extracted loads as estimates, not on the extracted netlists.
