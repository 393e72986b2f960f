Verification
============

The README gives every row of the specification at each corner. This page has what sits behind
it: the drawn blocks, the block figures that the plan bounds, the runs outside CI, and the
controller's own verification. Every figure names the run that made it.

Drawn blocks
------------

Five blocks are drawn with gdstk (``layout/``, ``make layout``): the coupling capacitor, the LTTC,
the lock-range detector, the NMOS sink stage and the StrongARM, each with its own configuration of
kind analog (``signoff/BLOCK.toml``) that runs DRC, LVS and one row on its extracted netlist
(capacitance only). ``doc/layout.rst`` describes the drawing.

All five drawings match their present schematics. The figures below are each on the block's
extracted netlist, from ``signoff run -j 2 signoff/BLOCK.toml`` on commit 466a6da, and for the
StrongARM, whose drawing that commit changed and a later one restored, from the CI run of 00f0c3c.

.. list-table::
   :header-rows: 1

   * - Block
     - Row
     - Limit
     - Typical
     - Slow
     - Fast
   * - coupling_cap
     - X to VREG coupling ratio
     - 0.95 min
     - 0.736
     - 0.742
     - 0.735
   * - lttc
     - lttc_reset (ns)
     - 100 max
     - 36.0
     - 86.7
     - 20.2
   * - lock_range
     - window edges from 19 mV (mV)
     - 5 max
     - 0.79
     - 2.71
     - 4.64
   * - sink_array
     - snk1 plus snk2 (mA)
     - 21 min
     - 24.9
     - 22.2
     - 26.3
   * - strongarm
     - decision at 1 mV (ps)
     - 2000 max
     - 1003
     - no decision
     - 811

The coupling ratio and the StrongARM's decision at slow stay open (``signoff/pending``): the
detector's coupled source gates and the inverters' Miller charge load X beside the capacitor, and
the drawn StrongARM keeps 10.1 mV of hysteresis at slow (failure notes).

The benches of ``signoff/coprail.toml`` simulate the schematics, which no longer carry wire
estimates. With the five blocks' layout keys in that configuration, the regulator bench ran at
typical and slow (91.4 and 101.4 mV of undershoot, 97.2 and 103.2 mV of overshoot, 9.7 and
19.8 mV of ripple, the slow figures hurt by the drawn StrongARM's hysteresis), but it stopped at
1.92 us at fast under the trapezoidal rule, and the sequences decks found no operating point at
slow (CI script on a clean clone of f7245b7, stopped before its end). The extracted sink stage
has 65 transistor fingers against the schematic's 22 devices and the detector 172 against 106,
because Magic lists each finger apart, yet the regulator at typical took 239 thousand iterations
there against 261 thousand on the schematic.

Block figures
-------------

The plan bounds these figures with ``[[goal]]`` entries. Window and unit figures are from
``signoff sim signoff/coprail.toml window prop_units --corner typical,slow,fast`` on commit
4df902d (schematic with the estimates); the StrongARM and the thermometer units are from the CI run
of f8be9f9, whose circuits are unchanged.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - Typical
     - Slow
     - Fast
   * - lower and upper first window edge at VREG (mV)
     - 14 to 24
     - 18.3 / 18.4
     - 16.7 / 16.0
     - 21.1 / 22.9
   * - second edges over the first, lower and upper
     - 1.4 to 1.6
     - 1.52 / 1.49
     - 1.46 / 1.47
     - 1.57 / 1.50
   * - turn-on S1, S2, snk1, snk2 (ps)
     - 800 typical, 1000 slow
     - 879, 975, 1007, 1047
     - 1013, 1123, 1206, 1250
     - 755, 862, 843, 901
   * - turn-off S1, S2, snk1, snk2 (ps)
     - 600, 800, 500
     - 899, 869, 1086, 910
     - 1221, 1143, 1504, 1226
     - 687, 687, 782, 687
   * - LTTC and detector current (uA)
     - about 650 at typical
     - 650
     - 433
     - 1037
   * - source and sink set at VREG 1.0 V (mA)
     - fast to slow 1.3 max
     - 23.8 / 24.8
     - 21.6 / 21.5
     - 26.2 / 27.3
   * - StrongARM decision at 1 mV (ps)
     -
     - 624
     - 814
     - 523
   * - StrongARM offset sigma, 8 samples (mV)
     - 3 max
     - 5.91
     -
     -
   * - 48 coarse units at ss, 1.14 V, 100 C (mA)
     - 26 min
     -
     - 28.1
     -
   * - fine unit (mA)
     - 0.1 max at fast
     -
     - 0.028
     - 0.073

The turn-on and turn-off miss their budgets at every corner (``signoff/pending``). A probe of the
path at typical gave, for S1, 370 ps in the first stage, 200 ps in the second, 203 ps in the
command gate and 200 ps in the driver; two starved stages do not fit 0.8 ns. The relay rule is met
all the same (``doc/relay.rst``), and the undershoot rows are met with room.

Runs outside CI
---------------

Each is a make target, recorded in ``doc/`` with the cells and controller it ran on:

- ``make relay``: the relay table of the proportional path, ``doc/relay.rst``.
- ``make phases`` and ``make supply-grid``: the regulator bench with both steps at eight phases
  across one clock cycle at each corner, and at a grid of supply and temperature at typical
  process. Built with this revision and not run yet.
- ``make crossings``, ``make tuning-edges``, ``make tuning-sweep``: the block benches at the
  crossings and the window at the tuning codes (``doc/crossings.rst``, run before this revision).
- ``make window-mismatch``: window edges over fixed-seed samples. On the first cut of the revised
  detector, 20 samples gave a first-edge sigma of 6.24 and 7.35 mV against 3 mV; a second cut with
  16/0.28 sense devices, on its own branch, gave 2.96 and 3.42 mV but cut the coupling ratio from
  0.84 to 0.69 and is not merged. ``doc/window_mismatch.rst`` has the 100-sample run of the
  previous detector.
- ``make tuning-codes``: the regulator at the end tuning codes (run before this revision).
- ``make startup-loads``: start-ups into constant loads of 4 to 20 mA (``doc/startup_loads.rst``).

Controller, flow, model and datasheet
-------------------------------------

The controller has its own testbench (``rtl/tb/``, ``make logic``, ``doc/logic_bench.rst``):
Verilator runs it around a behavioural regulator with each corner's figures typed in and counts
failed checks over 45 cases, and Icarus runs a reset test that checks all 118 output bits for x or
z. The bench finds real misses in the controller, so logic_bench stays pending. A revision with
command catchers, a fine restart for first-segment pulses and resets of X after a cmp change brings
the bench from 23 to 12 failed checks, but in the whole circuit it recovered in 242 ns at typical
and lost lock at fast, so it is kept on its own branch (``doc/failures.rst``).

The controller goes through the kit's stock OpenROAD flow (``flow/``, ``make flow``,
``doc/flow.rst``) at 250 MHz with the slow and fast Liberty corners and a 5% derate. It routes with
no violation and meets hold, but misses setup by 4.2 ns at slow, because cmp and the code
arithmetic feed the thermometer registers in one cycle.

The Python model (``coprail/model.py``) takes the droop of the load edge until each segment
answers, the handover to the integral loop, the locked PI loop and the comparator's offset. Its
bench (``coprail/model_bench.py``) simulates the StrongARM, the detector, the units and a short
transistor step at each corner and compares the model's undershoot with the transistors'.

The datasheet is ``doc/datasheet.rst``. Its electrical table and plots are generated by
``tools/datasheet.py`` from the run folders of a CI run (``make datasheet RUN="..."``).

Other targets
-------------

``make layout-plot`` remakes ``doc/layout_core.png`` from the GDS; ``make tables`` regenerates the
gm/ID, inverter-delay and unit-current tables in ``doc/tables/``; ``make refresh-step`` reruns the
regulator bench with the up step started inside a refresh of X; ``make cosim-trace`` builds a
controller model that prints its state changes and what it sees in every cycle with a command or a
reset of X, for debugging a whole-circuit run by hand.
