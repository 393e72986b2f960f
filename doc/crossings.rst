Crossings and tuning codes
==========================

The locked corners pair slow transistors with the cold end and the low supply, and fast
transistors with the hot end and the high supply. A block can still fail where those pairings are
crossed, for example where slow devices lose their mobility at 100 C, or where the starved
inverters of the window sit at a narrow weak-inversion slope at -20 C with fast devices. So every
block bench runs once, outside CI, at five crossings as well as at the three locked corners, and the
window bench runs again at the lowest and highest tuning codes.

Corners
-------

The crossings are defined in ``benches/crossings.toml``, which includes the project's
configuration and adds its own corners. Every corner has VREF at 1.0 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - typical
     - tt
     - 1.20
     - 27
     - typical
   * - slow
     - ss
     - 1.14
     - -20
     - wcs
   * - fast
     - ff
     - 1.26
     - 100
     - bcs
   * - ss_hot
     - ss
     - 1.14
     - 100
     - wcs
   * - ff_cold
     - ff
     - 1.26
     - -20
     - bcs
   * - ff_low_hot
     - ff
     - 1.14
     - 100
     - bcs
   * - ss_passives_bcs
     - ss
     - 1.14
     - -20
     - bcs
   * - ff_passives_wcs
     - ff
     - 1.26
     - 100
     - wcs

Block figures
-------------

The table gives every figure of the five block benches (lttc, window, strongarm, prop_units and
units) at each corner, at the default tuning code 100. It was made by ``make crossings`` on commit
059a5ef, whose cells are those of ba721f2, with the schematics and their estimated wire loads
(``signoff sim benches/crossings.toml lttc window strongarm prop_units units --corner ... -j 2``,
runs in ``build/crossings/default``). The run held 104 ngspice runs, among them the StrongARM's 8
mismatch samples at each corner, and took 19 minutes on two cores of the shared machine. Each run
has one thread, so its CPU time is about its wall time (window about 70 s, StrongARM about 35 s,
the others a few seconds). The second column gives the row of the limits file or the plan's
budget that the figure serves. The coarse array's 26 mA is stated at ss, 1.14 V and 100 C, which
is the ss_hot crossing itself, and the 19 mA of the proportional rows at the slow corner.

.. list-table::
   :header-rows: 1
   :widths: 20 16 8 8 8 8 8 8 8 8

   * - Figure
     - Row or budget
     - typical
     - slow
     - fast
     - ss_hot
     - ff_cold
     - ff_low_hot
     - ss_passives_bcs
     - ff_passives_wcs
   * - ``lttc.reset_settle_ns``
     - at most 100 (lttc_reset)
     - 38.4
     - 93.9
     - 19.6
     - 57.7
     - 24.2
     - 23.0
     - 66.4
     - 31.4
   * - ``window.edge_lo_mv``
     - 14 to 24
     - 19.9
     - 17.5
     - 23.0
     - 20.7
     - 20.2
     - 22.4
     - 20.3
     - 19.6
   * - ``window.edge_hi_mv``
     - 14 to 24
     - 16.9
     - 14.1
     - 21.4
     - 16.3
     - 18.4
     - 20.1
     - 14.0
     - 21.1
   * - ``window.edge2_lo_mv``
     - twice edge_lo_mv
     - 37.5
     - 31.5
     - 45.2
     - 38.4
     - 38.5
     - 43.5
     - 36.1
     - 39.5
   * - ``window.edge2_hi_mv``
     - twice edge_hi_mv
     - 47.3
     - 38.8
     - 59.9
     - 46.7
     - 50.4
     - 56.5
     - 41.4
     - 56.2
   * - ``window.x_to_s1_ps``
     - 350 typical, 500 slow
     - 853
     - 994
     - 725
     - 1000
     - 729
     - 777
     - 916
     - 794
   * - ``window.x_to_snk1_ps``
     - 350 typical, 500 slow
     - 898
     - 1174
     - 703
     - 1052
     - 758
     - 760
     - 990
     - 810
   * - ``window.idd_ua``
     - 220 at typical
     - 382
     - 245
     - 629
     - 313
     - 512
     - 536
     - 354
     - 442
   * - ``strongarm.decision_ps``
     - about 500
     - 624
     - 814
     - 523
     - 940
     - 441
     - 664
     - 807
     - 524
   * - ``strongarm.resolves_1mv``
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``strongarm.iavg_ua``
     - 40 at typical
     - 55.1
     - 47.0
     - 68.3
     - 51.3
     - 60.9
     - 62.7
     - 47.0
     - 68.3
   * - strongarm offset sigma, 8 samples
     - at most 3
     - 5.91
     - 6.43
     - 5.87
     - 6.44
     - 5.58
     - 7.04
     - 6.58
     - 5.90
   * - ``prop_units.source_ma``
     - at least 19 (prop_source), plan 21
     - 33.58
     - 20.20
     - 52.86
     - 18.28
     - 58.39
     - 27.70
     - 20.20
     - 52.86
   * - ``prop_units.sink_ma``
     - at least 19 (prop_sink), plan 21
     - 29.71
     - 20.91
     - 37.33
     - 19.38
     - 42.35
     - 29.93
     - 20.91
     - 37.33
   * - ``units.coarse_unit_ma``
     - 
     - 1.102
     - 0.661
     - 1.741
     - 0.598
     - 1.928
     - 0.911
     - 0.661
     - 1.741
   * - ``units.fine_unit_ma``
     - at most 0.1
     - 0.0460
     - 0.0276
     - 0.0726
     - 0.0249
     - 0.0804
     - 0.0380
     - 0.0276
     - 0.0726
   * - ``units.ratio``
     - 24
     - 23.99
     - 23.99
     - 23.98
     - 23.99
     - 23.98
     - 23.98
     - 23.99
     - 23.98
   * - ``units.coarse_all_ma``
     - at least 26 at ss, 1.14 V, 100 C
     - 51.49
     - 31.01
     - 80.89
     - 28.09
     - 89.23
     - 42.41
     - 31.01
     - 80.89
   * - ``units.s1_ma``
     - 
     - 4.40
     - 2.64
     - 6.95
     - 2.39
     - 7.70
     - 3.64
     - 2.64
     - 6.95
   * - ``units.snk1_ma``
     - 
     - 4.28
     - 3.00
     - 5.38
     - 2.78
     - 6.12
     - 4.30
     - 3.00
     - 5.38

The coarse unit's spread over every corner is 1.928 mA (ff_cold) against 0.598 mA (ss_hot), a
ratio of 3.23 against 4.4, and the unit ratio stays at 23.98 to 23.99. The LTTC settles from either
rail within 93.9 ns at every corner, slow being the worst. Every window edge at the default code
stays inside 14 to 24 mV. The narrowest is the upper edge at ss_passives_bcs, 14.02 mV, only
0.02 mV above the bound.

Where the blocks miss
---------------------

These are the figures that miss their row or budget at a crossing and are not already missed at a
locked corner. Each stands in ``signoff/pending`` and in the design failure notes.

- The proportional source gives 18.28 mA at ss_hot against the 19 mA of the prop_source row, and
  the sink 19.38 mA, with 2% to spare. The row is stated at the slow corner, where they give 20.20
  and 20.91 mA, but a slow die at 100 C meets the same 1 to 20 mA step. The PMOS unit loses 10% of
  its current from -20 C to 100 C at 140 mV of headroom (0.661 to 0.598 mA a unit). Both also
  fall short of the plan's 21 mA at slow. About 17% more S2 current (15.95 to about 18.6 mA at
  ss_hot) would give 21 mA there.
- The StrongARM decides in 940 ps at ss_hot, beyond the 814 ps of the slow corner, against the
  500 ps aimed for. It still resolves 1 mV both ways before the next rising edge, which comes 2 ns
  after the falling edge that fires it.
- The delay from X to 90% of the first segment's current is 1000 ps (source) and 1052 ps (sink) at
  ss_hot, against 500 ps. Every corner misses this budget, and the slow corner's sink direction
  (1174 ps) stays the worst.

The detector draws 512 and 536 uA at ff_cold and ff_low_hot, under the 629 uA of the fast corner,
and the StrongARM's offset sigma over 8 samples runs from 5.58 mV (ff_cold) to 7.04 mV
(ff_low_hot). Both are already open at the locked corners. The upper second edge sits at 2.7 to 3.0
times the first edge at every corner (47.3 against 16.9 mV at typical), where the plan asks for
twice, and the lower second edge at 1.8 to 2.0 times.

Tuning codes
------------

The lock-range detector has three tuning bits a side. A lower tuning leg adds current while its bit
is low and an upper one while its bit is high, so 000 is the narrowest window and 111 the widest.
The window bench takes the codes as the parameters ``tune_lo`` and ``tune_hi`` (4 by default). The
table gives both edges of each side at 000 and 111, from ``make tuning-edges`` on commit a8b7b3b
(``signoff sim benches/crossings.toml window --at tune_lo=C --at tune_hi=C --corner ... -j 2``,
runs in ``build/crossings/code0`` and ``code7``, 5 minutes each). Where the bench voided a run
because a segment command never asserted on its slow ramp, the edges that did assert are given in
parentheses. They are read from the logged crossing times on the bench's 0.5 mV/ns ramps, which is
how the bench itself reads them.

.. list-table::
   :header-rows: 1

   * - Corner
     - 000 lower, first / second (mV)
     - 000 upper, first / second (mV)
     - 111 lower, first / second (mV)
     - 111 upper, first / second (mV)
   * - typical
     - 2.4 / 22.1
     - 2.7 / 12.8
     - 39.3 / 53.9
     - 38.4 / 73.8
   * - slow
     - 3.3 / 19.4
     - 2.5 / 10.9
     - 32.7 / 44.4
     - 31.1 / 59.7
   * - fast
     - src1 high at rest / (25.5)
     - (3.6) / (15.9)
     - (47.9) / (66.4)
     - (49.4) / beyond 80
   * - ss_hot
     - 3.4 / 23.2
     - 3.1 / 12.9
     - 39.9 / 54.8
     - 37.9 / 73.4
   * - ff_cold
     - 0.5 / 22.2
     - 2.5 / 13.4
     - 40.7 / 55.8
     - 41.1 / 78.4
   * - ff_low_hot
     - 0.8 / 24.9
     - 3.6 / 15.1
     - (46.1) / (63.9)
     - (46.7) / beyond 80
   * - ss_passives_bcs
     - 5.0 / 23.1
     - 2.5 / 12.2
     - 37.1 / 50.4
     - 33.0 / 64.4
   * - ff_passives_wcs
     - no src1 rise / (21.0)
     - (3.7) / (14.4)
     - (42.6) / (59.2)
     - (46.3) / beyond 80

The window must keep its edges ordered, inside 12 to 30 mV, and on its own side of the reset
level, where no edge can reach the other side's segments. Neither end code holds.

- At 000 every first edge lies between 0.55 and 5.04 mV, far under 12 mV, at every corner. At fast
  the lower first detector has passed the reset level. With VREG held at its reset level and arm
  high, src1 is already high (1.13 V at 190 ns, from a copy of the fast run's deck with the node
  printed), so S1 would be on in lock and the proportional path would set the source against the
  sink. At ff_passives_wcs, also ff at 1.26 V and 100 C, src1 likewise never rises on the ramp.
- At 111 every first edge lies between 31.1 and 49.4 mV, above 30 mV. At fast, ff_low_hot and
  ff_passives_wcs the upper second edge lies beyond +80 mV, where the bench's ramp ends, so snk2
  would come only near the 100 mV overshoot limit.
- At both codes the edges stay ordered, each second edge beyond its first.

The cause is in the weights of the tuning legs. At the default code the first lower detector runs
at 1.58 unit currents on 2 sense units, and its legs add up to 1.05 units, so with every leg on it
carries about 2.2 units, more than its sense units, and its designed skew is gone. The first upper
detector is the mirror image, with 0.8 units on its one sense unit at 000, where it needs more than
one. What remains at 000 is a few mV that the legs do not set. The mend is smaller legs about a
stronger fixed skew, chosen from a sweep of codes at fast and at ff_cold, so that 000 gives 12 mV
and 111 gives 30 mV.

Lowest usable code
------------------

The fast and cold crossing decides the lowest usable code, because there the first segments carry
the most current (S1 7.7 mA) against the narrowest weak-inversion slope. The codes below the
default were run there and at the fast corner, where 000 fails first (``make tuning-sweep`` on
commit 746569c, runs in ``build/crossings/sweep_code1`` to ``sweep_code3``, about 70 s each). Both
pins carried the same code in each run. The rows for 000, 100 and 111 come from the runs above.

.. list-table::
   :header-rows: 1

   * - Code
     - ff_cold lower, first / second (mV)
     - ff_cold upper, first / second (mV)
     - fast lower, first / second (mV)
     - fast upper, first / second (mV)
   * - 000
     - 0.5 / 22.2
     - 2.5 / 13.4
     - src1 high at rest / (25.5)
     - (3.6) / (15.9)
   * - 001
     - 7.9 / 27.7
     - 2.4 / 30.4
     - 8.5 / 32.1
     - 3.6 / 36.0
   * - 010
     - 12.6 / 31.8
     - 6.9 / 39.5
     - 14.1 / 37.1
     - 7.9 / 46.8
   * - 011
     - 19.6 / 37.5
     - 17.7 / 52.1
     - 22.5 / 43.9
     - 20.7 / 62.3
   * - 100 (default)
     - 20.2 / 38.5
     - 18.4 / 50.4
     - 23.0 / 45.2
     - 21.4 / 59.9
   * - 111
     - 40.7 / 55.8
     - 41.1 / 78.4
     - (47.9) / (66.4)
     - (49.4) / beyond 80

From 001 up the edges at ff_cold are narrower than at fast, so ff_cold decides. The lowest usable
code is 011 on both pins, where the edges at ff_cold are 19.6 and 17.7 mV. At 010 the lower edge
(12.6 mV) is still inside the range, but the upper edge (6.9 mV) is not, so tune_lo can go down
to 010 and tune_hi only to 011. Codes 011 and 100 differ by less than 1 mV at ff_cold, because
bit 2's leg (2.4 um on the first lower detector) is only a little wider than bits 0 and 1
together (1.8 um). The plan's first-segment travel (below 70% of the whole window) is not
measured by the window bench, so this code rests on the 12 mV end of the range alone. These are
nominal dies. The window mismatch run gives an edge sigma of about 6 mV at typical, so an edge
near 12 mV has no margin left on a die 2 sigma out.

Regulator at the end codes
--------------------------

The regulator bench runs the whole regulator, the controller through d_cosim, so each run costs
about 15 CPU minutes. It was run at typical alone, at 000 and at 111 on both pins, by ``make -j 2
tuning-codes`` on commit 746569c (``signoff sim signoff/coprail.toml regulator --corner typical
--at tune_lo0=B ...``, runs in ``build/tuning-code-0`` and ``build/tuning-code-7``). The CPU time
is the run's own, from ngspice's resource report.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - 000
     - 111
   * - ``prop_on_ns`` (stability)
     - 0 ns
     - 0
     - 0
   * - ``ripple_mv``
     - at most 12 mV
     - 5.36
     - 5.40
   * - ``undershoot_mv``
     - at most 120 mV
     - 995.0
     - 122.1
   * - ``overshoot_mv``
     - at most 100 mV
     - 1125.2
     - 110.4
   * - ``recovery_ns``
     - at most 60 ns
     - 333.6
     - 162.8
   * - ``settle_error_mv``
     - at most 20 mV
     - 976.5
     - 1.56
   * - ``startup_ns``
     - at most 1500 ns
     - 838.6
     - 838.6
   * - ``iq_ua``
     - at most 800 uA
     - 385.0
     - 413.2
   * - CPU time
     -
     - 784 s
     - 993 s

The stability row holds at both codes, but at 000 it holds for the wrong reason. The controller
releases X at the first lock only at a cmp change with in_range high. At 000, rst_x never fell
after the first lock at 835 ns, so X stayed in reset and arm never rose. The proportional path
was never armed, no segment command rose in the whole run, and the 1 to 20 mA step pulled VREG
down to 7 mV while lock stayed high. With first edges of 2.4 and 2.7 mV at typical, in_range is
most likely never high at a cmp change, although in_range itself is not saved by the bench. So
code 000 cannot be used at all, which agrees with the lowest usable code above.

At 111 the regulator works and settles within 1.56 mV, but the wider window lets VREG travel
further before the segments come on. The undershoot is 122.1 mV against 120 mV (107.2 mV at the
default code in the failure notes) and the overshoot 110.4 mV against 100 mV. S1 and S2 took turns
with snk1 for about 120 ns after the up step, as at the default code, and recovery took 162.8 ns.
So at typical the highest code also misses its rows, and the usable range ends below 111.
