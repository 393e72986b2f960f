Controller through the stock flow
=================================

The controller (rtl/coprail_ctrl.sv) is taken from RTL to a routed block by the stock
OpenROAD flow on ihp-sg13g2 with sg13g2_stdcell. ``flow/run.sh`` calls the flow's own Makefile
with ``flow/config.mk`` and ``flow/constraint.sdc`` and keeps every output under ``build/flow/``.
``make flow`` runs it outside sign-off, and the ``flow`` bench of signoff/coprail.toml runs it
through ``flow/bench.sh`` and prints four figures from the flow's final reports.

Settings
--------

Yosys reads the SystemVerilog through the flow's slang frontend (``SYNTH_HDL_FRONTEND = slang``).
Every stage times both Liberty corners, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), through
``CORNERS``, so repair sees both. The other settings are:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - ``CORE_UTILIZATION``
     - 30%
     - at 40% the incremental global route after timing repair stopped with GRT-0116
   * - ``HOLD_SLACK_MARGIN``
     - 0.05 ns
     - hold repair aims past zero, so the final extracted timing keeps a margin
   * - ``TNS_END_PERCENT``
     - 10
     - repair works on the worst tenth of failing endpoints: 12.9 CPU minutes against 18.2 with all of them, with the same slack to 20 ps
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the SDC is read again once the tree is built, then timing is repaired
   * - ``MAKE_TRACKS``
     - ``flow/tracks.tcl``
     - tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cells' own grid
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - a layer adjustment of 0.3 on Metal2 to Metal5
   * - ``FILL_CELLS``, ``PRE_DETAIL_ROUTE_TCL``
     - fill_1 and fill_2, ``flow/pre_route.tcl``
     - no decap cells, and the fillers are placed before detailed routing, which routes around them
   * - ``POST_FINAL_REPORT_TCL``
     - ``flow/corners.tcl``
     - writes the worst setup and hold slack of each corner to ``reports/6_corners.rpt``

Constraints
-----------

The clock is 4 ns on ``clk``. A derate of 5% applies early and late to cells and nets. Inputs are
driven by sg13g2_buf_4 and outputs carry 10 fF. Port delays count from the mean clock arrival at
the registers (``at_mean_arrival`` from the sign-off tool's SDC helpers), so they follow the built
tree.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - ``cmp``
     - 1.0 ns after the falling edge (0.1 ns early)
     - the StrongARM fires on the falling edge and its latch settles within 1 ns (940 ps at ss, 1.14 V, 100 C)
   * - ``rst_n``
     - 1.0 ns after the rising edge, 0 ns early
     - the reset has no synchroniser in the controller, so its release must come on a clock edge; recovery and removal are timed
   * - ``en``, ``in_range``, ``src1``, ``src2``, ``snk1``, ``snk2``
     - at most 1.0 ns to the synchroniser, no hold check
     - asynchronous, each into the first stage of its own two-flop synchroniser
   * - outputs
     - settled 1.0 ns after the edge (3.0 ns output delay), 0 ns early
     - the arrays and the reset switch of X change early in the cycle

Figures
-------

From ``flow/run.sh build/flow/b`` on the configuration of commit b4f253f (the run named ``b`` was
made with ``TNS_END_PERCENT=10`` given on the command line, before it went into the
configuration). The bench on that commit (``signoff sim signoff/coprail.toml flow --corner
typical --out build/signoff/flow_try``) printed the same four figures. Slack is given at each
corner, on the flow's own extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Row
   * - Setup slack (ns)
     - -4.227
     - -1.095
     - flow_setup, min 0: missed
   * - Hold slack (ns)
     - 0.274
     - 0.116
     - flow_hold, min 0: met
   * - Total power (uW)
     - 5490
     - 8440
     - flow_power, stretch
   * - Detailed-route violations
     - 0
     -
     - flow_route, max 0: met

The power is the flow's report_power at 250 MHz with its default switching activity, and the bench
prints the higher corner. About 40% of it is the 191 registers' clock pins and a third is the
clock tree.

Setup is missed because of the RTL. A timing session on the final layout of that run
(``6_final.odb`` with its SPEF) gives these worst paths:

.. list-table::
   :header-rows: 1

   * - Paths
     - Slow (ns)
     - Fast (ns)
   * - register to register
     - -1.70
     - 1.72
   * - from ``cmp``
     - -4.23
     - -1.10
   * - to outputs
     - 0.11
     - 0.64

At the slow corner the next-state logic from ``step`` through the code arithmetic to the
thermometer registers (``coarse``, ``fine``) takes about 5.5 ns. ``cmp`` enters the same logic
about 0.7 ns before the rising edge, where it needs about 5 ns. Neither synthesis at a tighter
ABC target nor against the slow Liberty changed the mapped depth, so the fix is in the RTL:
register ``cmp`` before it is used, and decode the thermometer outputs from registered counts,
at the cost of loop cycles that the architecture must then allow for.

Run time
--------

Run ``b`` took 7 min 13 s of wall time and 12.9 CPU minutes (11.9 user, 1.0 system) with two
threads for OpenROAD, and the bench run 7 min 5 s and 12.2 CPU minutes (the stages' own logs add
up to 11.4 user and 0.7 system). In run ``b`` detailed routing took 4 min 35 s of it, global routing with its repair
1 min, and clock tree synthesis with its repair 37 s. This is above the plan's 10 CPU minutes for
the bench. Repair spends part of it on the ``cmp`` paths that it cannot close.
