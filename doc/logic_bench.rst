Controller testbench
====================

The controller is checked in closed loop with a behavioural model of the regulator around it
(``rtl/tb/coprail_plant.sv``), in Verilator. The plant steps every 50 ps, 80 steps in each 4 ns
cycle. In each step the PMOS units, the segments and the load charge the 200 pF domain
capacitance, the lock-range detector compares VREG with the reset level of X, and the StrongARM
takes its decision one decision time after each falling clock edge. The testbench
(``rtl/tb/coprail_ctrl_tb.sv``) runs its cases one after another, each from rst_n, and counts every
failed check. A separate Icarus test (``rtl/tb/coprail_reset_tb.sv``) checks that no output bit of
the controller is unknown or floating from the assertion of rst_n on.

``make logic`` runs both, and so does the ``logic`` command bench of ``signoff/coprail.toml``. The
script ends with the two figures ``failures`` and ``unknown_outputs``, and it exits non-zero when a
tool is missing, a build fails or a run stops before its summary line. Both runs take about 20 s
of CPU, almost all of it in the Verilator build. ``+trace=CASE`` on the Verilator binary prints
every cycle of one case.

The plant
---------

The figures are typed into the plant for the three corners (typical, slow, fast).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Taken from
   * - VDD (V)
     - 1.20
     - 1.14
     - 1.26
     - the corners of the limits
   * - coarse unit at VREG 1.0 V (mA)
     - 1.1024
     - 0.6614
     - 1.7411
     - unit-current table
   * - fine unit (mA)
     - 0.04596
     - 0.02757
     - 0.07260
     - unit-current table
   * - S1, S2
     - 4 and 27 coarse units
     -
     -
     - coarse array cell
   * - snk1 plus snk2 (mA)
     - 29.9
     - 21.0
     - 37.7
     - sink stage block row, split 11 to 66 as the two devices
   * - lower and upper window edge at VREG (mV)
     - 19.9, 16.9
     - 17.5, 14.1
     - 23.0, 21.4
     - window bench
   * - second edges
     - 2 and 2.8 times the first
     -
     -
     - plan (lower), crossing runs (upper)
   * - X to 90% of S1 and of snk1 current (ns)
     - 0.853, 0.898
     - 0.995, 1.173
     - 0.725, 0.703
     - detector goals
   * - StrongARM decision (ns)
     - 0.624
     - 0.814
     - 0.523
     - StrongARM goals
   * - X slew with the reset switch closed (mV/ns)
     - 15.6
     - 6.4
     - 30.6
     - about 0.6 V in the lttc bench's reset time

The StrongARM has a fixed offset of 2.5 mV, inside the drawn block's systematic 2.3 to 3.0 mV. The
PMOS current falls in proportion to the headroom VDD - VREG (up to twice its value at 1.0 V),
because the units work in triode near 1.0 V. X drifts by 2 mV in 0.5 us at fast and not at all at
the other corners. The release latch of the LTTC is modelled as the circuit has it: with arm high,
in_range low during a reset opens the switch until rst_x falls, and with arm low the switch
closes whatever X does. Each segment switches its full current after the detector's delay, so
the plant has no ramp of segment current, and the second segments are cut by hold_src2 and
hold_snk2 at once. The testbench can also force cmp for a few decisions and raise a command at
the pins without current, to place the refresh cases exactly.

Rules checked in every cycle
----------------------------

Once arm has risen after an enable, the testbench holds these rules in every cycle of every case:

- every reset of X is one cycle long;
- an ordinary refresh (rst_x with arm high) comes one cycle after a cmp change and never while a
  command was high at the pins two edges earlier, which is what the synchroniser hands on;
- arm is low only for the one cycle of a forced refresh, after two cycles of a first segment
  against cmp;
- once the blank after a reset of X is over, a command that agrees with cmp sends lock to
  recover at once, and a second segment sends settle to recover at once;
- recover is entered from settle or lock only, from settle only with a second segment on;
- coarse and fine are thermometer codes.

Cases and results
-----------------

From ``signoff sim signoff/coprail.toml logic --corner typical`` on the commit that brought this
document: 23 failed checks in the testbench and no unknown output bit in the reset test. The
controller was not changed for these runs.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Case
     - What is checked
     - Result
   * - r1_light_load (typical and fast at 1 mA, slow at 0.5 mA)
     - lock with coarse at 0 up to lock and 200 cycles after, start-up within 1500 ns, peak at
       most 1.08 V
     - met (573, 700 and 568 ns, 1.04 to 1.05 V)
   * - r2_ripple (three corners, 1 mA)
     - 1000 locked cycles: at most 12 mV peak-to-peak, no command on, lock held, at least 5
       ordinary refreshes
     - met (2.80, 2.21 and 5.23 mV, 8 refreshes each)
   * - r3_second_step_same_way, r3_second_step_back
     - 1 to 10 mA, then 10 to 20 mA or 10 to 1 mA two cycles into the recovery: recover not
       restarted, snk2 held for its first 6 cycles, settle and then lock follow
     - missed for the second step the same way (below); met for the step back
   * - r4_refresh_taken, r4_refresh_skipped
     - with cmp forced so that the refresh is due at a known edge: the refresh comes then and
       lasts one cycle, and with src1 raised at the pins it is skipped
     - met
   * - b1_edge_to_lock_slow (up and down)
     - cycles from the first segment's edge to lock, at most 13
     - missed: 39 cycles for 1 to 20 mA and 49 for 20 to 1 mA
   * - s1_rise_inside_refresh, s1_fall_inside_refresh
     - a full step at the start of a refresh: first segment on within two cycles, undershoot at
       most 120 mV or overshoot at most 100 mV, lock afterwards
     - missed: 199.7 mV of undershoot and 124.1 mV of overshoot; on the fall the settle rule
       below also fails
   * - s2_small_rise_inside_refresh, s2_small_fall_inside_refresh
     - 1 to 3 mA and 20 to 18 mA at the start of a refresh: commands quiet within 1000 ns,
       undershoot and overshoot within the limits, locked 1500 ns after the step
     - met (commands on for 541 ns and 0 ns)
   * - s3_step_in_settle
     - 20 to 1 mA in the first cycle of the settle after a recovery: recover again, overshoot at
       most 100 mV, recovery within 60 ns
     - missed: recovery 106 ns, and recover came one cycle late (below); overshoot 93.9 mV
   * - s4_startup_50ohm (three corners), startup_1ma_slow
     - start-up within 1500 ns, peak at most 1.08 V, lock
     - met (1296, 1475 and 1198 ns into 50 ohm, 711 ns at 1 mA and slow)
   * - c1_rise_before_refresh, c1_fall_before_refresh
     - the step one cycle before a refresh: no reset with arm low but a forced refresh,
       undershoot or overshoot within the limits, lock afterwards
     - missed on the rise: 123.7 mV and no lock again (below); met on the fall (90.5 mV)
   * - c3_window_offset_up, c3_window_offset_down
     - X moved 22 mV up or down at the end of a refresh: a forced refresh within two cycles
       after the blank, no recover before it, VREG moved at most 10 mV, commands quiet and lock
       afterwards
     - missed both ways (below)
   * - d3_first_segment_in_settle
     - a first segment alone in settle, raised at the pins for three cycles, does not send it to
       recover
     - met
   * - enable_drop (every state)
     - en dropped in each of the six states: every output off within three cycles and while en is
       low, then lock again after en rises
     - met
   * - rst_n (every state)
     - rst_n asserted between clock edges in each state: reset values before the next edge and
       while it is held, lock again after release
     - met
   * - reset test (Icarus)
     - all 118 output bits known from rst_n on, through reset, enable low and 400 cycles of random
       cmp and in_range
     - met (0 bits unknown)

Misses
------

The second segments take turns in recover. After the 6 cycles of the hold, S2 and snk2 each
carry VREG past the opposite second edge within the detector's delay, so one second segment is
on in most cycles. Recover then moves the code by 4 units a cycle in alternating directions and
never reaches a reversal at a step of one, so it never hands over to settle. This ends
r3_second_step_same_way and c1_rise_before_refresh (3000 cycles in recover).

The budget of 13 cycles from an edge to lock does not fit the trackers as they are. On the 1 to
20 mA step at slow the controller spent 20 cycles in recover, with one turn of snk1 against S1
and S2, and then 17 in settle. Settle halves from a step of 12 and then needs four reversals at a
step of one, at least 8 cycles, against the budget's 5 for the whole fine tracker.

A settle entered from recover is blanked for 3 cycles, although X is not reset then. A second
segment that rises in those cycles returns to recover up to 3 cycles late, which the S3 case
shows (snk2 at the pins two edges after the settle began, recover one cycle later than the
rule).

A first segment that pulses is never held against cmp for two cycles in a row. With X 22 mV off,
S1 or snk1 carries VREG back across its own edge within each pulse, so the synchroniser sees it
only at some edges and the count of disagreements starts again. No forced refresh comes within
the 40 cycles of the case, VREG moves by 21.8 mV (up) and 25.1 mV (down) against 10 mV, and the
fine code gives way to the pulsing segment.

The undershoot and overshoot of the full steps inside a refresh come from the plant's LTTC, whose
switch pulls X after VREG at its slew until in_range falls. They do not depend on the controller
alone, and the plant has no ramp of segment current, so these figures are the model's, not the
circuit's.

Planted fault
-------------

``tests/faults/logic_refresh_no_skip.patch`` drops the skip rule, so the ordinary refresh is taken
while a command is high. Applied to a copy, the testbench gives 25 failed checks against 23, the
two new ones in r4_refresh_skipped. While the controller's own misses keep logic_bench failing,
the fault cannot turn that row from passing to failing.
