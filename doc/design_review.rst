Design review
=============

The plan was reviewed three times before and during the first cut: a first round of three
independent reviews (R and B findings), a second reading of four sequences (S), and a review of the
changes that those fixes and the first transistor cut made (C). Every finding was worked by hand
from the specification and the plan; none came from a simulation. The table keeps each failing
case, its severity, the fix now in the design, and the test or run that covers it. The status
column says what has been run so far and names the run; "open" means that the covering test is
not built or has not passed yet, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Fine array preset to mid-scale exceeds a 1 mA load with coarse at 0, so the search never ends
       and VREG climbs past 1.08 V.
     - high
     - Fine starts at 0 and counts up; search ends at once when coarse is 0 and cmp is low.
     - regulator bench, 1 mA start-up reaching lock at every corner
     - met at every corner: the 1 mA start-up locks with coarse at 0 and reaches VREF in 839, 735 and 841 ns at typical, slow and fast (``signoff sim signoff/coprail.toml regulator --corner C`` at each corner, on the commit that brought these statuses)
   * - R2
     - A fine code stepped every cycle by a one-cycle-late cmp limit-cycles over 4 to 6 fine steps,
       21 to 100 mV peak-to-peak.
     - high
     - PI lock loop: fine integrates every second cycle, fine_p follows cmp; fine unit is the coarse
       unit / 24, at most 0.1 mA at fast.
     - ripple and stability rows
     - ripple 5.40, 2.26 and 13.61 mV at typical, slow and fast, proportional path idle in lock at all three (``signoff sim signoff/coprail.toml regulator --corner C`` at each corner, on the commit that brought these statuses); fast open
   * - R3
     - Handing over a step with a fixed count of coarse units overshoots at every corner but one.
     - high
     - Recovery tracker from 2 coarse units (4 with the second segment on), doubling while cmp
       holds, halving at each reversal; further edges ignored.
     - recovery and overshoot rows
     - overshoot 94.5, 88.7 and 93.9 mV, met; recovery not settled at typical, 111.4 ns at slow and 246.6 ns at fast (``signoff sim signoff/coprail.toml regulator --corner C`` at each corner, on the commit that brought these statuses); open: the segments take turns after each step
   * - R4
     - A multi-cycle X reset blinds the proportional path; a step inside it droops about 320 mV.
     - high
     - One-cycle refresh in lock, skipped while a command is high; the LTTC's release latch opens the
       switch when in_range falls with arm high.
     - the step placed inside a refresh: ``make refresh-step`` now, the sequences bench later
     - open: ``make refresh-step`` at typical gives 148.3 mV of undershoot against 120 mV (333 mV
       before the controller's change recorded under C3); S1 turns on 1.9 ns after the step begins
   * - R5
     - At the narrowest tuning code at fast, S1 alone carries VREG across the window and the sink
       fires.
     - medium
     - Sink split in two segments like the source; tuning from 12 to 30 mV; lowest usable code
       from the fast and cold crossing.
     - stability row at every corner; crossing runs at the end codes
     - open: on the present detector the window bench at the three corners gives first edges of
       12.6 to 18.6 mV at code 000 and 18.6 to 26.9 mV at code 111 (``signoff sim
       signoff/coprail.toml window --at tune_lo=0 --at tune_hi=0``, and 7); the five crossings
       have not been rerun at these codes (``crossings_tune_code_000`` and ``_111`` in
       ``signoff/pending``)
   * - B1
     - Residual coarse error left to the slow locked loop takes about 130 ns to clear at fast.
     - high
     - Halving tracker on the whole code after a step, coarse then fine; 13 cycles at slow.
     - recovery row at every corner
     - open: recovery as for R3
   * - B2
     - Plain inverter skew moves the window from about 6 mV at slow to 40 mV at fast.
     - high
     - Centre and detector inverters current-starved in weak inversion from one bias, so the edge is
       (n Ut / 2) ln k.
     - window bench at every corner
     - edges 19.9/16.9, 17.5/14.1 and 23.0/21.4 mV (lower/upper) at typical, slow and fast, inside the band (window bench, signoff sim)
   * - B3
     - With 0.2 to 0.4 um2 devices the edge sigma is 5 to 8 mV, so an edge falls inside the ripple.
     - medium
     - About 1.1 um2 a detector device, 2 pF coupling capacitor.
     - regulation bench's proportional-on time over 8 samples; a 100-sample window run
     - open: ``make window-mismatch`` (100 samples at typical, cells of ba721f2) gives an edge sigma
       of 5.80 mV (lower) and 6.32 mV (upper) against 3 mV, the smallest edge 3.86 mV
       (doc/window_mismatch.rst)
   * - B4
     - X cannot settle from a rail within a 12 ns reset on the LTTC's current budget.
     - medium
     - The long reset runs from enable to the first lock; the lock-time refresh only removes drift.
     - lttc bench, lttc_reset row at every corner
     - met: 38.4, 93.9 and 19.6 ns at typical, slow and fast (lttc bench, signoff sim)
   * - B5
     - With 32 coarse units the fine unit and the array's capacity pull apart over the spread.
     - medium
     - 48 coarse units at a ratio of 24, spread below 4.4.
     - units bench at every corner, goal on the spread
     - met: 28.1 mA for 48 units at ss, 1.14 V, 100 C; spread 2.91; fine unit 0.073 mA at fast (units bench, signoff sim)
   * - S1
     - A step inside a refresh finds ud gated, so one direction is missing: about 330 mV down or
       200 mV up.
     - high
     - The fall of in_range with arm high sets a latch that opens the switch and ungates ud until rst
       falls.
     - both steps inside a refresh, sequences bench
     - open: undershoot of 1 to 20 mA inside a refresh 144.9, 186.4 and 119.5 mV at typical, slow and fast against 120 mV; overshoot of 20 to 1 mA inside a refresh 95.6 and 104.1 mV at typical and fast, no figure at slow where the run stops (sequences decks on the schematic, ``signoff sim signoff/coprail.toml sequences_X --corner C``, controller of the kept attempt)
   * - S2
     - A 2 mA step during a refresh re-centres the window 22 mV off VREF and snk1 stays on.
     - high
     - Commands held against cmp once armed; two cycles of disagreement take a forced refresh with
       arm low.
     - 2 mA rise at 1 mA and 2 mA fall at 20 mA inside a refresh, sequences bench
     - open: after 1 to 3 mA inside a refresh a command stays on 80.5 and 85.4 ns at typical and fast (no figure at slow), with 36.6 to 38.8 mV of undershoot and 22.1 to 59.4 mV of overshoot; after 20 to 18 mA 22.0 and 0 ns, no figure at slow where the run stops (sequences decks on the schematic, ``signoff sim signoff/coprail.toml sequences_X --corner C``, controller of the kept attempt)
   * - S3
     - A second step during settle is removed one fine step a cycle, about 1.7 us.
     - high
     - Once armed, a command that agrees with cmp in settle returns to recover.
     - 20 to 1 mA step during the settle after a recovery, sequences bench
     - open: the 20 to 1 mA step in the settle overshoots 95.6, 88.7 and 94.4 mV (met) and recovers in 36.0 ns at slow, 129.0 ns at fast, with no figure at typical (sequences decks on the schematic, ``signoff sim signoff/coprail.toml sequences_X --corner C``, controller of the kept attempt); in settle only a second segment now returns to recover (D3)
   * - S4
     - Start-up misses 1.5 us above about 2.6 mA at slow.
     - high
     - The ramp's increment doubles every 32 cycles once cmp is still high after 160 cycles.
     - start-up into 20 mA (50 ohm), sequences bench; 4 to 20 mA constant-current record
     - open: start-up into 50 ohm 1362.9 and 1235.9 ns at typical and fast, peak 1.007 and 1.010 V, no figure at slow where the run stops (sequences decks on the schematic, ``signoff sim signoff/coprail.toml sequences_X --corner C``, controller of the kept attempt); constant loads of 4 to 20 mA at typical start in 1077 to 1364 ns (``make startup-loads``, doc/startup_loads.rst)
   * - C1
     - A refresh that starts just after a step, with the switch closed, blinds one direction for
       4 ns.
     - high
     - With arm high, in_range low during any reset keeps the switch open; only a reset with arm
       low closes it regardless.
     - steps one cycle before a refresh, sequences bench
     - met where measured: a step one cycle (3.9 ns) before a refresh undershoots 96.0, 114.3 and 102.3 mV and overshoots 88.2, 85.8 and 88.3 mV at typical, slow and fast (sequences decks on the schematic, ``signoff sim signoff/coprail.toml sequences_X --corner C``, controller of the kept attempt); with the step 4.9 ns before the refresh an earlier form of the deck fell 493 mV (failure notes)
   * - C2
     - A refresh forced late drops a segment the code relies on, about 170 mV.
     - high
     - The window offset is caught within two cycles of disagreement.
     - both polarities of the S2 case
     - open: covered by the S2 case above (sequences decks on the schematic, ``signoff sim signoff/coprail.toml sequences_X --corner C``, controller of the kept attempt)
   * - C3
     - In the S2 case snk1 sends the controller to recover before any refresh, and lock toggles.
     - high
     - Every synchronised command is held against cmp; disagreement forces a refresh. Changed
       after the first whole-circuit runs: after a real step the synchroniser's 8 ns let the
       segments carry VREG past VREF, a first-segment edge was taken for a window offset, and the
       forced refresh that followed dropped every command (325 mV of undershoot at typical). A
       second segment on, which needs twice the window edge and so a real excursion, now enters
       recover whatever cmp says and is never counted as disagreement; a first segment alone is
       still held against cmp, so the S2 case's window offset is still caught.
     - controller bench case with the window 22 mV off each way; sequences bench
     - open: the controller bench is not built yet; with the controller of the kept attempt the
       regulator bench gives 101.6, 113.7 and 97.6 mV of undershoot at typical, slow and fast
       (``signoff sim signoff/coprail.toml regulator --corner C``), and a second segment that
       disagrees with cmp for long is still never taken for a window offset (regulation samples 6
       and 7 at fast, failure notes)
   * - C4
     - The return from settle takes 70 ns.
     - high
     - One cycle of agreement; coarse tracker from 4 units with both segments on.
     - recovery of the step in settle, sequences bench
     - open: in settle only a second segment now returns to recover (D3); the step in the settle
       recovers in 36.0 ns at slow and 129.0 ns at fast, no figure at typical (sequences_c)
   * - C5
     - The CPU budget sat below the measured simulation rate.
     - medium
     - Whole-circuit runs end on the lock pin's timer, print their CPU time, and keep within the
       plan's total.
     - cpu_s of every regulator and regulation run
     - open: the regulator bench took 1124, 1114 and 996 s of CPU at typical, slow and fast, a
       regulation sample 428 to 633 s and a sequences deck 462 to 850 s, with the cores shared
       (``signoff sim`` of each bench on the schematic), 4 to 5 minutes a simulated microsecond
       against 2

Changes found in simulation
---------------------------

The whole-circuit runs on the schematic showed three faults in the controller's rules that no
review had found. They were fixed in the controller and the detector, as recorded in the failure
notes under "Second segments taking turns, and the trackers misled by them". These changes have
not been through an independent review yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - With the detector's 0.9 ns delay a second segment carries VREG past the opposite second
       edge, so the two second segments take turns every 5 ns with no load error to drive them
       (regulation bench at typical, 3 of 8 samples never locked again after the 10 mA step).
     - high
     - For the first 6 cycles of recover the controller holds off the second segment opposite to
       the step (hold_src2, hold_snk2 into the detector's second-segment enables). A recovery that
       finds both directions on goes up, because holding the sink's segment by mistake costs an
       overshoot and holding the source's a collapse of the rail.
     - regulation bench at every corner; sequences benches
     - open: every regulation sample now has a figure; 22 of 24 are within 20 mV (0.6 to 19.1 mV), samples 6 and 7 at fast give 59.9 and 29.7 mV with X left centred off VREF (``signoff sim signoff/coprail.toml regulation --corner C --samples 8`` on the schematic)
   * - D2
     - While a second segment relays the load, its own swing reverses cmp, the coarse tracker halves
       to one unit and hands over, and the fine tracker climbs the rest at half a unit a cycle
       (recovery 242 ns at slow).
     - high
     - In recover, while one second segment alone is on, the code moves by 4 units a cycle in its
       direction; cmp's tracker takes over once it is off.
     - recovery row at every corner
     - open: recovery 67.0, 81.2 and 94.9 ns at typical, slow and fast (242 ns at slow before), the up step 43.7, 54.7 and 71.7 ns (``signoff sim signoff/coprail.toml regulator --corner C`` on the schematic)
   * - D3
     - At 1 mA a first segment in settle sent the controller back to recover by two coarse units,
       twice the load, and the two states cycled every 100 ns; lock was also taken while a first
       segment still carried part of the load.
     - high
     - In settle only a second segment returns to recover; the fine tracker follows the commands
       while they point one way and doubles its step again while they hold; lock needs its four
       reversals with the proportional path quiet.
     - recovery and regulation rows; sequences bench (step during settle)
     - open: the 1 mA cycle is gone, but the down step still sets the recovery, because lock is taken with the code about 0.5 mA short and S1 fires until the integral steps make it up

Controller testbench
--------------------

The controller's own testbench (``make logic``, ``doc/logic_bench.rst``) runs the findings again
against a behavioural regulator with each corner's figures typed in. In its first run
(``signoff sim signoff/coprail.toml logic --corner typical``, 23 failed checks) R1, R2, R4, S2,
S4 and D3 were met, and the step back of R3 and the fall of C1. It missed R3 for a second step
the same way (recover never ends while S2 and snk2 take turns after the 6-cycle hold), B1 at
slow (39 and 49 cycles against 13), S1 (199.7 mV of undershoot in the plant), C1 on the rise, C3
both ways (a 22 mV window offset is never caught, because the first segment pulses and the
synchroniser never sees it against cmp twice) and C4 (the settle after recover is blanked for 3
cycles although X is not reset, so a second segment sends it back to recover late). These misses
stand under logic_bench in ``signoff/pending``. The plant switches each segment's current in
fully after the detector's delay, so its undershoot figures are the plant's, not the circuit's.


Third review
------------

The third review read the first transistor cut's whole-regulator waveforms and two probes of the
window bench (M findings), and a reviewer then read the revised plan by hand (T findings). Each fix
below is in the design as this table says; the status names the run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - M1
     - After each step VREG rings between about 0.90 and 1.09 V at typical for five periods of
       about 5 ns; the undershoot and overshoot rows look at one direction of one step each.
     - high
     - The relay rule (turn-off, bounded segment current) and two rows of our own: the highest
       VREG after the up step at most VREF + 100 mV, the lowest after the down step at least
       VREF - 120 mV.
     - peak_after_up_step and dip_after_down_step (regulator bench, every corner); the regulation
       bench prints the same peak after its 10 and 20 mA rises; relay table (``make relay``)
     - met on the schematic: highest VREG after the up step 39.7, 21.1 and 57.0 mV above VREF at typical, slow and fast, lowest after the down step 21.5, 41.3 and 15.6 mV below (``signoff sim signoff/coprail.toml regulator --corner C`` on commit 4df902d, schematic); relay rule met at every corner (``doc/relay.rst``)
   * - M2
     - The turn-off took two to three times the turn-on (S2 off 1.87, 2.66 and 1.35 ns), through
       the second stages' starved pull-up.
     - high
     - Every detector stage pushes and pulls: its source gate is coupled to the stage input by a
       54 fF MIM and held at pbias through rhigh, so a fast edge drives both devices.
     - turn-off goals of the window bench for S1, S2, snk1 and snk2 at every corner
     - open: the turn-off is now about the turn-on (S2 off 869 ps, on 975 ps at typical) but above the budget at every corner: 869 to 1086 ps at typical, 1143 to 1504 ps at slow, 687 to 782 ps at fast (``signoff sim signoff/coprail.toml window --corner C`` on commit 4df902d)
   * - M3
     - The 0.35 ns turn-on is out of reach for skew-sized inverters on X.
     - high
     - Turn-on budget 0.8 ns typical and 1.0 ns slow, 0.35 and 0.5 ns kept as goals for S1 and snk1.
     - turn-on goals of the window bench
     - open: turn-on 879 to 1047 ps at typical and 1013 to 1250 ps at slow (``signoff sim signoff/coprail.toml window --corner C`` on commit 4df902d); the undershoot rows are met (93.0, 102.2 and 78.0 mV)
   * - M4
     - The whole-circuit rows did not run on the drawn core.
     - high
     - The schematic carries the first drawing's extracted loads as estimates on the detector's
       internal nodes and ports; the layout keys go back once the redrawn blocks meet their budgets.
     - whole-circuit rows on the extracted netlists
     - open: the LTTC, detector, sink stage and StrongARM are redrawn and pass DRC and LVS (the StrongARM's compact drawing, which meets its row at slow, waits on its branch); on their extracted netlists most whole-circuit decks found no operating point at slow, so the whole-circuit rows run on the schematics, without wire estimates (CI run on a clean clone of f7245b7, stopped before its end; failure notes)
   * - M5
     - With the up step 1 ns later against the clock a hold kept S2 off for 25 ns (544 mV); with
       the step 3 ns later a forced refresh centred X 90 mV above VREF.
     - high
     - A hold is armed only when recover is entered with its own second segment on and drops once
       the held side's first segment agrees with cmp; every reset of X, the forced one too, comes
       one cycle after a cmp change (after six steady cycles the forced one is taken anyway).
     - ``make phases`` (both steps at eight phases of the clock at each corner) and ``make
       supply-grid``, outside CI; logic bench
     - open: ``make phases`` and ``make supply-grid`` are built and not run on this revision; the safe-hold and reset-after-cmp-change controller is on its own branch, because it recovered in 242 ns at typical and lost lock at fast in the whole circuit
   * - T1
     - At fast the switched segments give 2.65 times their slow current, so the travel after the
       turn-off is 78 mV against 55 mV.
     - high
     - Each segment's on-level comes from a replica loop (the source level through a PMOS replica
       at the segments' own drain voltage on VREG over a kit resistor, the sink level from a diode
       replica fed by a resistor-set reference), so each set is held within 1.3 of its slow current.
     - source_set_spread and sink_set_spread goals (prop_units), replica_step and replica_startup
       rows at every corner, relay table
     - met for the sets on the schematic: 21.6 to 26.2 mA of source and 21.5 to 27.3 mA of sink from slow to fast, 1.21 and 1.27 (``signoff sim signoff/coprail.toml prop_units --corner C``); the replica's source start-up (about 3 us against 1000 ns) and idle current (52.5 uA against 50) are missed and pending, with a second cut on its own branch
   * - T2
     - The extracted slow turn-on would not fit a 500 uA detector.
     - high
     - Unit current raised to about 57 uA (LTTC and detector 650 uA at typical), second edges at
       1.5 times the first.
     - turn-on goals at slow, quiescent row
     - open: slow turn-on 1013 to 1250 ps against 1000 ps (``signoff sim signoff/coprail.toml window --corner C`` on commit 4df902d); quiescent 759 uA at typical against 800 uA (``signoff sim signoff/coprail.toml regulator --corner C`` on commit 4df902d, schematic)
   * - T3
     - A 0.7 ns first-segment pulse every 16 ns is seen by the two-flop synchroniser about one time
       in five.
     - high
     - Each command sets a catcher flop on its rising edge, cleared half a cycle after the first
       synchroniser stage has taken it; a first segment in lock or settle moves the fine code 12
       steps in its direction, coarse recovery only for a second segment or a first one persisting
       four cycles.
     - logic bench case of 0.7 ns pulses at 1 mA; recovery row at every corner
     - open: the catchers, the fine restart and the 0.7 ns pulse case are built and in the controller's testbench on their own branch (12 failed checks against 23), not in main, for the whole-circuit result named under M5
   * - T4
     - A step inside a refresh still gave 145, 186 and 120 mV of undershoot.
     - high
     - A refresh with arm high gates nothing and closes only a weak switch (about 0.4 us on X at
       typical); the strong switch only with arm low; the release latch is gone.
     - undershoot_inside_refresh and overshoot_inside_refresh (sequences benches, every corner)
     - open: with a dummy that takes back the weak switch's gate charge the undershoot of a step inside a refresh is 84.1 and 84.5 mV at typical and slow (126.7 mV before at typical), with no figure at fast where the run stopped; the overshoot inside a refresh is 105.8, 89.8 and 112.6 mV (sequences decks in the CI run on a clean clone of 3067647)
   * - T5
     - A 12 to 30 mV tuning range breaks the relay rule at one end and the undershoot at the other.
     - medium
     - The tuning pins move only the first edges, about 1 mV a step, 4 mV either way.
     - ``make tuning-sweep`` and ``make tuning-codes`` outside CI
     - met at typical, slow and fast for codes 000 and 111 on the first cut of this revision: first edges 15.9/14.6, 14.3/12.6 and 18.6/18.0 mV at 000, 22.5/21.8, 19.6/18.6 and 26.9/26.7 mV at 111, second edges within 0.25 mV of the default's (``signoff sim signoff/coprail.toml window --at tune_lo=N --at tune_hi=N``); codes 001 to 110 and ``make tuning-codes`` not run
