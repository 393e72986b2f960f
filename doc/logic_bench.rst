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

The controller catches each proportional command on its rising edge (see the module's opening
comment), so the testbench takes what the synchroniser's first stage took at each rising edge
(``dut.command_in``: the level at the pins or an edge caught since the edge before) as the
command that the state machine sees two edges later. The T3 case then checks separately that
every pulse at the pins gets there.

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
the pins without current, to place the refresh cases exactly. For the T3 case a first segment
can turn off sooner than it turns on (``first_off_ns``, 0.6 ns at typical, the turn-off budget),
so that it fires pulses of about 0.7 ns; an excursion shorter than the difference then never
turns it on.

Rules checked in every cycle
----------------------------

Once arm has risen after an enable, the testbench holds these rules in every cycle of every case:

- every reset of X is one cycle long;
- an ordinary refresh (rst_x with arm high) comes one cycle after a cmp change and never while a
  command was taken by the synchroniser two edges earlier;
- arm is low only for the one cycle of a forced refresh, which comes one cycle after a cmp change
  (or after cmp has held for six cycles) and after two cycles of a first segment against cmp since
  the last reset of X, with no four quiet cycles between them;
- once the blank after a reset of X is over, a second segment sends lock and settle to recover at
  once, and a first segment alone that agrees with cmp sends lock to settle at a step of 12; in
  settle it restarts the tracker at 12 when the tracker's step is down to one or two, no restart
  came in the three cycles before, and the segment does not point against the last restart, and
  in its fourth cycle in a row it sends settle to recover;
- recover is entered from settle or lock only, from settle only with a second segment on or a
  first segment in its fourth cycle;
- a hold of a second segment never outlasts two cycles in which the first segment of the held
  side agrees with cmp;
- coarse and fine are thermometer codes.

Cases and results
-----------------

From ``signoff sim signoff/coprail.toml logic --corner typical --out /tmp/ctrl/logic3`` on the
controller of commit f94f57b (the command catchers, the fine handover and the forced refresh after
a cmp change): 12 failed checks in the testbench and no unknown output bit in the reset test. The
controller before those changes gave 23 with the cases and rules of that time.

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
       restarted, snk2 held from the first cycle for at most 6 cycles when recover was entered
       on S2, src2 never held, settle and then lock follow
     - met (13 and 21 cycles in recover)
   * - r4_refresh_taken, r4_refresh_skipped
     - with cmp forced so that the refresh is due at a known edge: the refresh comes then and
       lasts one cycle, and with src1 raised at the pins it is skipped
     - met
   * - b1_edge_to_lock_slow (up and down)
     - cycles from the first segment's edge to lock, at most 13
     - missed: 42 cycles for 1 to 20 mA and 69 for 20 to 1 mA (39 and 49 before)
   * - s1_rise_inside_refresh, s1_fall_inside_refresh
     - a full step at the start of a refresh: first segment on within two cycles, undershoot at
       most 120 mV or overshoot at most 100 mV, lock afterwards
     - missed: 199.7 mV of undershoot and 124.1 mV of overshoot, with lock again
   * - s2_small_rise_inside_refresh, s2_small_fall_inside_refresh
     - 1 to 3 mA and 20 to 18 mA at the start of a refresh: commands quiet within 1000 ns,
       undershoot and overshoot within the limits, locked 1500 ns after the step
     - met (commands on for 85.9 ns and 0 ns; 541 ns and 0 ns before)
   * - s3_step_in_settle
     - 20 to 1 mA in the first cycle of the settle after a recovery: recover again, overshoot at
       most 100 mV, recovery within 60 ns
     - missed: overshoot 134.9 mV and recovery 244.8 ns (93.9 mV and 106 ns before); recover now
       comes on the first cycle of the second segment
   * - s4_startup_50ohm (three corners), startup_1ma_slow
     - start-up within 1500 ns, peak at most 1.08 V, lock
     - met (1296, 1475 and 1198 ns into 50 ohm, 711 ns at 1 mA and slow)
   * - c1_rise_before_refresh, c1_fall_before_refresh
     - the step one cycle before a refresh: no reset with arm low but a forced refresh,
       undershoot or overshoot within the limits, lock afterwards
     - missed on the rise: 123.7 mV, with lock again; met on the fall (90.5 mV)
   * - c3_window_offset_up, c3_window_offset_down
     - X moved 22 mV up or down at the end of a refresh: a forced refresh within two cycles
       after the blank, no recover before it, VREG moved at most 10 mV, commands quiet and lock
       afterwards
     - missed both ways: the forced refresh comes 23 and 19 cycles after the shift, and VREG
       moves 41.1 and 44.7 mV; commands quiet and lock afterwards
   * - d3_first_segment_in_settle
     - a first segment alone in settle, raised at the pins for three cycles, does not send it to
       recover
     - met
   * - t3_first_segment_pulses (review T3)
     - locked at 1 mA, the load raised to 1.5 mA so that the code is about 0.5 mA short and S1
       fires short pulses: every pulse at the pins reaches the synchroniser, no coarse recovery,
       the pulses end within 15 cycles (60 ns) of the first, lock within 13 cycles of the first
       pulse, commands quiet for the last 1000 ns
     - missed for lock only: 2 pulses of 0.67 ns, 9.85 ns apart, both seen; pulses over after 2
       cycles; lock again after 24 cycles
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

Pulses in the whole-circuit model
---------------------------------

Whole-circuit runs load the controller through d_cosim and Verilator, which evaluates the model at
every change of an input, so the catchers see an edge between clock edges there too. A probe deck
outside the project (``/tmp/ctrl/probe``: the controller in a wrapper that brings out the two
synchroniser stages, a 250 MHz clock, 50 ps adc_bridge inputs) gave src1 pulses of 0.68 ns at
21.5 and 37.3 ns and a snk1 pulse at 50.1 ns, each between rising edges, and each reached the
first stage at the next edge and the second stage one cycle later, for exactly one cycle.

A restart moves the code by 12 fine steps at once, and the tracker waits one cycle (which still
sees the error just removed) and goes on at a step of one. A pulse caught in the three cycles
after a restart fired before the restart took effect, so it restarts nothing; restarted on it
as well, the code went 12 steps past the load and lock took 46 cycles instead of 24. Going on from 12, or from half of it,
the tracker swung VREG by about 30 mV and fired the first segments again.

Misses
------

The budget of 13 cycles from an edge to lock does not fit the trackers as they are. Settle needs
four reversals at a step of one with no command caught in those cycles, and with every pulse now
caught that takes longer: 42 and 69 cycles at slow, and 24 cycles after the T3 pulses at typical,
where the pulses themselves end after 2. The settle tracker moves the code by a fixed step while
cmp holds, and the 200 pF integrates that code, so each reversal comes several cycles after the
code has passed the load. A proportional term in settle, or a wait of one cycle after each
reversal, is the next thing to try.

The step in settle (S3) now overshoots by 134.9 mV and recovers in 244.8 ns. After the 20 to 1 mA
step the second segments ring in the plant, recover is entered with both directions on and goes
up, and the hold of snk2 lasts until snk1 has agreed with cmp for two cycles, about 4 cycles with
VREG above 1.08 V. The old rule held snk2 for 6 cycles in the same way; what changed is the path
into that recovery.

A window offset of 22 mV is caught late. Disagreements now count across pulses until four quiet
cycles or a reset of X, and the forced refresh waits for a cmp change (or six cycles of a steady
cmp), so X is re-centred with VREG at VREF, but the first segment that pulses also agrees with cmp
in some cycles and each agreement hands it to the fine tracker, which moves VREG by over 40 mV
before the refresh comes, 19 to 23 cycles after the shift.

The undershoot and overshoot of the full steps inside a refresh come from the plant's LTTC, whose
switch pulls X after VREG at its slew until in_range falls. They do not depend on the controller
alone, and the plant has no ramp of segment current, so these figures are the model's, not the
circuit's. On the fall the code then reached 0 with X 23 mV high and S1 pulsing, so VREG stayed
above VREF and cmp never changed: the forced refresh waited for that change for ever, and lock
never came back. The refresh is now taken after six cycles of a steady cmp, and lock comes back.

Planted fault
-------------

``tests/faults/logic_refresh_no_skip.patch`` drops the skip rule, so the ordinary refresh is taken
while a command is high. Applied to a copy of commit f94f57b, the testbench gives 14 failed checks
against 12, the two new ones in r4_refresh_skipped. While the controller's own misses keep logic_bench failing,
the fault cannot turn that row from passing to failing.
