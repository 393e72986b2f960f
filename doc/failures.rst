Design failures
===============

Each entry is a failure met while designing, with its cause and the fix or the next step. Figures
name the bench and corner that made them (``signoff sim signoff/coprail.toml BENCH --corner C``).

StrongARM decided the same way for either sign
   The first netlist had no clocked tail and no precharge of the input pair's drains, so the pair
   conducted through the latch during precharge and the latch never started balanced (strongarm
   bench, typical: cmp high for both signs, no decision time). Fixed by a real StrongARM: clocked
   tail, precharge of both outputs and both inner nodes, NOR set-reset latch, input pair sized for
   the offset budget.

StrongARM offset from kickback onto VREF
   With VREF filtered by 300 ohm and 1 pF (the regulator bench uses 500 ohm and 1 pF) and VREG on
   200 pF, the input pair's channel charge pulled VREF down by about 22 mV when the tail fell, a
   systematic offset of -5.75 to -6.5 mV. A dummy pair switched by the inverted clock overcorrected
   (trip point beyond +12 mV), and dummies on their own timing gave -7 to -1.25 mV and 8 to 34 uA
   more. A 2.4 pF MIM reservoir on VREF inside the comparator brings the offset below 0.5 mV at
   every corner (strongarm bench).

StrongARM random offset above its budget
   Eight fixed-seed samples at typical give an offset sigma of 5.91 mV against 3 mV (strongarm
   bench, ``--samples 8``). Sensitivity runs showed the latch NMOS deciding, not the input pair: the
   tail pulls its node to ground, the pair enters triode, and a latch NMOS Vt shift moves the trip
   point 1.3 to 1.45 mV per mV (the pair 1.0), while the kit's 2 nm of length mismatch on a
   0.13 um latch device moves it 2.5 mV. A weaker tail and longer latch devices (8 um / 0.26 um and
   3 um / 0.2 um) brought sigma from about 10 mV to 5.9 mV, at the cost of 814 ps decision time
   at slow (about 500 ps aimed) and 55 uA at typical (40 uA budgeted). Open: a larger pair and
   latch (6 to 8 um2 and 4 to 6 um2), a preamplifier, or trim.

StrongARM's falling output slow, and a wrong 1 mV decision
   cmp fell 125 ps later than it rose, through four gates and a series PMOS; it is now
   NOR(sreg, qb), one gate after sreg. A wrong 1 mV decision at typical came from unequal loads on
   sreg and sref, whose Miller charge fed back onto the latch nodes while both dipped; sref now
   carries a matching gate load.

Detector slow in the source direction, attempt 1
   The first cut took 1024 ps from X crossing the lower edge to src1 at half swing (window bench,
   typical). Its first stages were NMOS stages on PMOS current-source loads of about 17 uA, so with
   X falling they slewed at their bias current, and five gates followed. The first attempt made the
   detectors starved inverters with X on both gates and cut the gates to two on the source side and
   three on the sink side. It measured 978, 1394 and 769 ps from X to 90% of S1's current at
   typical, slow and fast, against 350 ps at typical and 500 ps at slow. The stage is still class A
   in effect: in moderate inversion at about 20 uA its gm is near 0.6 mS, so a 15 fF output moves
   0.3 V only about 0.6 ns after X passes the edge on a 47.5 mV/ns ramp.

Detector slow in the source direction, attempt 2
   The second attempt found the LTTC's starve device in triode (the series PMOS on X took 0.63 V),
   removed that PMOS so that the NMOS sense device on X has the starve source as its only pull-up,
   raised the unit current to about 38 uA at typical, and followed each detector with a small
   second stage that copies the centre at the same current density. Four versions were measured
   (replicas off-density, replicas matched, bias 1.6 times higher, recalibrated): the kept one gives
   918, 1076 and 784 ps from X to 90% of S1's current and 921, 1201 and 721 ps to snk1's, at
   typical, slow and fast. Extra current bought little, because it moves the devices out of weak
   inversion, which lowers gm/ID and widens the edges, and that eats the overdrive. The first stage
   lags its static curve by about its gain times its output capacitance over gm (20 x 30 fF /
   0.7 mS, about 0.8 ns). The same version brought the window edges and the LTTC reset inside their
   limits (below), at a detector and LTTC current of 382 uA at typical and 629 uA at fast against
   the plan's 220 uA. Still open: a low-gain first stage whose load does not move the trip point,
   bounded positive feedback, and a bias that rises with absolute temperature were not tried.

Detector slow in the source direction, attempt 3
   The third attempt probed where the time goes, on a copy of the window bench's deck at typical
   with the internal nodes saved. From X crossing the lower edge, elo1 reached 0.6 V after 590 ps
   and src1 150 ps later; from X crossing the upper edge, vhi1 fell through 0.6 V within 30 ps but
   ehi1 rose only 620 ps later. Both waits are the first stage's lag behind X near its trip point,
   not the second stage's pull-up: the upper second stages at twice and three times their width
   (same current density, so the edges stay put) gave 896 and 952 ps to snk1 against 898 ps, and
   the lower second stages at twice and four times gave 818 and 847 ps to S1 against 853 ps. On
   the slow second edge they shortened the path to src2 by about 140 ps (1165 against 1304 ps
   when X only just passes the edge). None was kept, for 40 to 80 uA more. The delay is the first
   stage's output capacitance over its output conductance, which a wider second stage does not
   touch. Open, with a first stage of lower gain or bounded positive feedback not yet tried.

Source and sink segments fighting after a step
   With the detector's delay near 0.9 ns instead of the plan's 0.35 ns, S1 at 15 mA (14 coarse
   units) carried VREG about 70 mV in its turn-off delay, across the whole 37 mV window, so snk1
   fired and source and sink took turns. In the whole regulator at typical the controller then went
   between recover and settle every few cycles after the 1 to 20 mA step, with the coarse code
   wandering between 3 and 12 units against the 17 that the load needs, and never locked. The first
   segments were cut to what the measured delay allows (S1 4 coarse units, 4.4 mA at typical; snk1
   11 um, 4.3 mA) and the second segments carry the rest (S2 27 units, snk2 66 um), so that the
   pair still gives 20.2 mA of source and 20.9 mA of sink at slow (prop_units bench). Two sizes were
   run whole at typical: S1 5 units with snk1 14 um recovered in 107 ns, S1 4 units with snk1 11 um
   in 58 ns, both with the same undershoot (108 and 107 mV). The second was kept. S1 is now about
   13% of the pair instead of the plan's 40%.

Window edge pulled by the next stage's threshold
   The sink side's first gate had a high input threshold, and with a first-stage gain near 20 that
   pulled the upper edge about 20 mV towards the centre. Every detector now feeds the same
   low-threshold inverter, so each edge is taken at the same output level.

Window edges off their band at slow and fast
   At the default code the lower edge measures 18.6, 19.6 and 22.7 mV and the upper edge 11.4,
   19.3 and 29.8 mV at slow, typical and fast (window bench). The default code was first centred
   too high (24.2 and 24.4 mV at typical), because the weak-inversion edge grows with absolute
   temperature; it is now centred near 19 mV at typical. The spread from slow to fast is a ratio
   of 1.75 against 1.47 for pure weak inversion, because the devices sit in moderate inversion, and
   the upper side drifts against the lower. Halving the bias and shortening the tuning legs did not
   change the spread. Open.

LTTC reset bench gave no figure
   The bench held arm high, so the release latch was set while X was out of the window and the
   switch never closed from a rail; its measure found nothing. The bench now runs with arm low, as
   from enable to the first lock, with X pulled to each rail through a kit transistor until rst
   rises, and fails if X did not start at the rail or never settles. It measures 71.7, 130.3 and
   41.1 ns at typical, slow and fast against 100 ns: at slow the starved centre lifts 2 pF at about
   12 uA. A booster gated by the switch and by the centre's output was tried and removed, because an
   inverter on X cannot switch below the trip point and the booster stayed on and moved X by 30 mV.
   Open.

Recovery tracker stuck between two steps
   A behavioural model of the rail (the code's current into 200 pF with the array's triode
   conductance, run in Icarus against the controller and not kept in the project) showed the
   coarse tracker alternating between steps of 8 and 4 units after a 1 to 20 mA step, because the
   step doubled again on the cycle after each halving. The step now doubles only until the first
   reversal. The same model showed the tracker stuck after a 20 to 1 mA step with coarse at 0 and
   fine still above the load; recover now hands over to the fine tracker when the coarse array is
   at its end.

Whole-regulator runs too slow
   The first deck's ``tran 20p 3u`` capped the step at 20 ps. The same deck with ``tran 0.1n 0.15u
   0 0.2n`` took 94 s of CPU at reltol 1e-4 and 50 s at 1e-3 for the first 150 ns of soft start
   (8878 against 4598 time points); trtol 20 left the time points unchanged, and trapezoidal
   integration took 41 s. About 120 time points a clock cycle are spent around the two clock
   edges, where the StrongARM regenerates and the clock buffer switches, and each Newton iteration
   evaluates about 510 PSP devices at about 5.7 us each. The whole-regulator decks now cap the step
   at 0.2 ns, take reltol 1e-3, and time their load steps and their end from the lock pin, so that
   no corner simulates idle time.

Reltol 1e-3 against 1e-4 in the whole regulator
   The regulator bench was run at typical at both settings with the same netlist and controller
   (ngspice run directly on the deck that ``signoff sim`` writes, the 1e-4 run with the deck's
   reltol line removed). Every figure moved by less than a tenth of its row's margin but one:
   settle error 1.65 and 1.62 mV, undershoot 107.1 and 107.4 mV, overshoot 90.26 and 90.28 mV, ripple
   5.41 and 5.41 mV, start-up 838.6 and 838.6 ns, peak 1.0669 and 1.0669 V, quiescent 432.7 and
   433.6 uA, efficiency 97.86 and 97.85%, at 1e-3 and 1e-4. The recovery went from 58.2 ns to
   104.5 ns: after the 20 to 1 mA step the 1e-4 run had one more excursion past 20 mV at 104 ns,
   where the 1e-3 run had its last at 57.5 ns. The recovery is that sensitive because the
   proportional path is still active then; it is listed as unmet with the 1e-4 figure. The 1e-4
   run took 2127 s of CPU against 913 s, and at 1e-4 the whole-regulator runs would not fit CI's
   time limit, so the decks keep 1e-3 although this one figure moved by more than a tenth of its
   margin.

Trapezoidal rule and the logic input delay
   The whole-regulator decks now share one include (``benches/supplies.inc``) that takes the
   trapezoidal rule in place of the header's gear, and the controller's input bridge delay went from
   1 ps to 20 ps, a standard cell's input buffer. On 500 ns of start-up at typical, run directly
   with ngspice on the deck that ``signoff sim`` writes, gear took 57097 iterations and 17758 time
   points, the trapezoidal rule 44981 and 13807; trtol 14 and 50, TMAX 0.5 ns, KLU and slower clock
   edges (100 and 150 ps) changed the counts by under 6%; a sine clock with no edges took 36974
   iterations and was not kept, the specification's clock having real edges. The whole regulator
   bench at typical, both runs with the 20 ps delay and the controller as it was before the fix in
   the entry on deep undershoot below, gear against trapezoidal: settle error 1.564 and 1.564 mV,
   undershoot 325.7 and 326.4 mV, overshoot 91.63 and 91.63 mV, recovery 186.0 and 186.1 ns, ripple
   5.393 and 5.396 mV, start-up 838.6 and 838.6 ns, peak 1.0669 and 1.0669 V, quiescent 429.6 and
   430.2 uA, efficiency 97.876 and 97.872%: every figure moved by less than a tenth of its row's
   margin. The CPU times of that pair, 825 and 755 s, were taken with nine runs sharing eight cores,
   so they only bound the gain. The delay change itself moved the chaotic figures (settle error 4.9
   to 1.6 mV and recovery from unsettled to 186 ns at typical, against the clean-clone run of
   2253b81 with 1 ps), because it moves where the controller samples its inputs against the clock.

Proportional path oscillating at the fast corner
   At fast the source and sink segments take turns with a period near 8 ns after the 1 to 20 mA
   step: S2 gives about 47 mA (27 units) and the detector's delay is 0.78 ns, so S2 carries VREG
   about 100 mV past the upper edges, both sink segments fire, and VREG falls back past the lower
   second edge. While this lasts cmp is of little use to the tracker. In the CI run on a clean
   clone of 2253b81 the rail never settled: 66.8 mV of settle error, 381 mV of undershoot, 56.7%
   current efficiency at 20 mA (the sink burns the rest), and 12.2 mV of locked ripple. An earlier
   run with the step 1 ns earlier against the clock gave 165.5 mV and recovered in 251 ns. The
   segment currents spread 2.6 times from slow to fast, which a switched segment sized for 19 mA at
   slow cannot avoid. Much of the never-ending part was the forced refresh of the entry on deep
   undershoot below; with that fixed, ``signoff sim signoff/coprail.toml regulator --corner fast``
   settles to 1.9 mV with 105.5 mV of undershoot, but the segments still take turns for about
   250 ns after each step (recovery 246.6 ns) and the locked ripple is 13.6 mV against 12 mV.
   Open: the next attempts are a faster detector, or segments whose gate drive limits their current
   at the fast corner while keeping full drive at slow.

Segments oscillating on their own after a 9 or 10 mA step
   In ``signoff sim signoff/coprail.toml regulation --corner typical --samples 8``, with the first
   attempt at the controller fix of the next entry, three of the eight samples never held lock at 20
   mA before the deck's end at 2.2 us. In sample 2 the rail swung from 0.897 to 1.122 V for the last
   1.2 us at 10 mA: over its last 200 ns src1, src2, snk1 and snk2 each switched about 40 times, a
   period near 5 ns, with the mean still within 2 mV of VREF. Each second segment carries VREG past
   the opposite second edge within the detector's 0.9 ns, so the source and sink drive one another
   and the oscillation needs no load error to go on; the controller can only watch it. Before that
   controller fix two samples of eight failed, sample 2 the same way. Open, with the recovery: the
   next attempts are the faster detector, and second segments sized so that their net current times
   the detector delay stays inside the window at every corner (about 8 mA at 0.9 ns into 200 pF).

Deep undershoot when a reset of X follows the step
   With the load steps retimed (the up step's edge now comes from a latch node and lands about 1 ns
   later against the clock, the down step 450 ns after it), the regulator at typical gave 325 mV of
   undershoot. For 15 ns after the 1 to 20 mA step the source and sink segments took turns every 4
   ns while lock stayed high; then rst_x was high for one cycle, every command stayed low through
   it, and VREG fell from 1.04 V to 0.68 V in 4 ns before the segments came back. A first controller
   change (recover on any cycle of agreement, a disagreement counted only while the other direction
   is quiet, refreshes only after 4 quiet cycles) gave the very same figures and was not kept.

   Traced with ``make cosim-trace`` (the controller's view each cycle, on the deck that ``signoff
   sim signoff/coprail.toml regulator --corner typical`` writes): S1 and S2 reached the controller
   through the synchroniser 8 ns after the step, by which time they had carried VREG past VREF, so
   cmp was already low. Lock entered recover only on a first-segment edge that agreed with cmp, so
   the edge was passed over, the command counted as disagreeing with cmp for two cycles, and the
   controller took the forced refresh meant for a window centred off VREF. With arm low the switch
   closed, X followed VREG, and every command dropped while the rail still lacked 19 mA.

   Fix, attempt 1: in lock, a rising edge of src1 or snk1 entered recover in its own direction
   whatever cmp said, as the plan's state table has it. ``signoff sim signoff/coprail.toml regulator
   --corner C`` then gave 107.2, 113.8 and 105.5 mV of undershoot at typical, slow and fast (325.7,
   113.8 and 381 mV before) and a settled error of 7.8, 0.9 and 1.9 mV. But with mismatch a first
   segment chattering at the window edge now threw lock back to recover at each edge: in ``signoff
   sim signoff/coprail.toml regulation --corner slow --samples 8``, five of the six samples that
   finished before the run was stopped never held lock at 10 mA, src1 or snk1 switching every 8 ns
   with VREG within 17 mV of VREF; a variant that took only an edge with its second segment on left
   four of five failing the same way. The refresh-step variant (``make refresh-step``) still gave
   333 mV at typical: the step fell in the blanking after the refresh, its edge was never seen, and
   a forced refresh came 20 ns later while the segments took turns.

   Fix, attempt 2: a second segment on is taken as the mark of a load step, since it needs twice the
   window edge, which a window centred off VREF cannot give. In lock, a second segment on enters
   recover in its direction whatever cmp says, a first segment that agrees with cmp enters recover,
   and a first segment that disagrees with cmp for two cycles, with both second segments off, takes
   the forced refresh. The regulator bench at typical gave the same figures as attempt 1 (107.2 mV
   of undershoot, 7.8 mV settled), and ``make refresh-step`` at typical 148.3 mV instead of 333 mV,
   still above 120 mV: the LTTC's release latch let S1 on only 1.9 ns after the step began, when
   VREG was already 135 mV down. With mismatch the regulation samples still lose lock. In the CI run
   on a clean clone of f5b189d, 13 of the 24 samples gave no figure (3 at typical, 7 at slow, 3 at
   fast), because the segments' own oscillation of the previous entry, or a first segment chattering
   at the window edge, goes on whatever lock does. Open, with the detector.

A post script voided the whole run for one figure
   The post scripts first exited with an error whenever any figure could not be measured, and
   signoff then dropped every figure of that run. They were changed to leave out only the figure
   whose event is missing, but still printed that figure's reason as an ``error:`` line, and
   signoff reads any such line as a failed post and drops every figure of the run. The CI run of
   874a44d failed on spec. Its printed tail does not list the spec items, but the same decks on a
   clean clone of 2253b81 had printed such a line for the recovery at typical and fast, so those
   runs would have lost every figure, and rows that were met (function_typical, overshoot,
   stability, start-up) would have had none. A toy configuration
   outside the project, one deck and a post that prints a figure and such a line, showed the
   behaviour both ways. The line now reads ``not measured: NAME: reason``; signoff then fails that
   figure's rows alone as not measured. An ``error:`` line stays for a table that can't be read.

Bench timer left floating
   The lock-timed decks first charged their timer capacitor from a current source with no DC path,
   and the operating point failed (singular matrix at the timer node). A 1 Gohm resistor to ground
   gives it one; its leakage over a microsecond is 0.1%.

Second segments taking turns, and the trackers misled by them
   The detector's delay of about 0.9 ns lets a second segment carry VREG past the opposite second
   edge (S2 gives about 30 mA at typical, so 0.9 ns moves 200 pF by about 135 mV against a window
   of 57 mV from the lower second edge to the upper first one). In ``signoff sim
   signoff/coprail.toml regulation --corner typical --samples 8`` the two second segments then took
   turns every 5 ns after the 10 mA step, and the swing hid the rail's mean from cmp, so the coarse
   tracker wandered. Five attempts were run on the controller, on the schematic, each with
   ``signoff sim signoff/coprail.toml regulator --corner C`` and the regulation bench with its 8
   samples (or the first few, where noted), at typical and, from attempt 4, at every corner.

   Attempt 1: after a second segment was seen, the opposite second segment was held off for 4
   cycles, the direction from the same rule as the recovery's. The regulator's up step recovered in
   about 60 ns, but in regulation sample 2 both second segments were seen in one cycle with cmp
   low, the source's was held, and VREG fell to 0.34 V at 20 mA. Not kept.

   Attempt 2: the recovery's coarse tracker followed the commands' direction, doubling. A first
   segment that stayed on while the rail came back drove the code 8 units a cycle past the load
   (regulation sample 1 at typical: 31 mV of error at 10 mA). Not kept.

   Attempt 3: the hold only for the first 6 cycles of recover, the second segment opposite to the
   step; a recovery that finds both directions on goes up; in settle only a second segment returns
   to recover (a first segment alone had sent it back by two coarse units each time, a 100 ns limit
   cycle at 1 mA after the down step), and the settle tracker follows the commands while they
   point one way. Regulation at typical (first 3 samples): 5.0, 7.1 and 4.0 mV, every sample with
   a figure; the regulator at typical recovered the up step in about 60 ns, but the 1 mA limit
   cycle after the down step remained, with lock taken while a first segment still carried part of
   the load.

   Attempt 4: lock needs its four reversals with the proportional path quiet, and a command that
   holds its direction in settle doubles the settle step again. Regulator (typical, slow, fast):
   recovery 67.5, 241.8 and 94.9 ns, ripple 5.4, 2.3 and 12.2 mV, undershoot 102.4, 113.7 and
   97.6 mV, overshoot 94.6, 88.5 and 97.5 mV. Regulation at typical, 8 samples: 2.8 to 10.8 mV.
   At slow both source segments stayed on for 170 ns after the up step: the swing reversed cmp,
   the coarse tracker halved to one unit and handed over, and the settle tracker climbed the
   remaining 19 mA at half a coarse unit a cycle.

   Attempt 5, kept: in recover, while one second segment alone is on, the coarse code moves by 4
   units a cycle in its direction whatever cmp says, and cmp's doubling and halving tracker takes
   over once it is off. Regulator (typical, slow, fast): recovery 67.0, 81.2 and 94.9 ns (the up
   step 43.7, 54.7 and 71.7 ns, the down step 67.0, 81.2 and 94.9 ns), undershoot 101.6, 113.7 and
   97.6 mV, overshoot 94.6, 88.6 and 97.5 mV, ripple 5.4, 2.3 and 12.2 mV, settled error 1.8, 0.9
   and 1.4 mV, 1124, 1114 and 996 s of CPU. Regulation at slow, first 4 of 8 samples: 1.3 to 7.6
   mV. After the down step the code is still about 0.5 mA short at 1 mA when lock is taken, and S1
   fires every 16 ns until the integral steps have made it up, so the down step sets the recovery.
   Open: recovery misses 60 ns at every corner.

Locked ripple at fast
   With the controller of the previous entry the locked window at fast (regulator bench on the
   schematic) holds a steady limit cycle of 9.3 mV peak-to-peak with an 80 ns period, the PI loop's
   own: one fine step every second cycle against a one-cycle-late cmp. The window opens 64 cycles
   after lock while the code is still settling, and its first 20 ns sit 7 mV low, so the row reads
   12.2 mV against 12 mV (13.6 mV before the controller changes). Integrating every third cycle
   (a copy of the controller, ``signoff sim signoff/coprail.toml regulator --corner fast``) gave 11.4
   mV, but 328 ns of recovery against 95 ns, because the slower integral leaves the last half
   milliampere to the first segment for longer. Not kept. Open.

Drawn blocks
------------

StrongARM with hysteresis once drawn
   The first drawing of the StrongARM made no decision at 1 mV at any corner, where the schematic
   decides in 624 ps at typical. In the StrongARM bench on the extracted block (typical) it showed
   23.6 mV of hysteresis. A drain track beside VREF kicked it through its 2.4 pF, so the inputs
   were moved to the two tracks next to the NMOS row, the paired nodes were given tracks of one
   length in mirror order with blank tracks between them, and the input pair went from eight
   units of two fingers to four of four. That left 7.1 mV. Runs with part of the extracted
   capacitance removed showed that the 8.8 fF between the two latch nodes alone gave it: the
   latch node that fell is still rising at the end of the 2 ns precharge and pushes its partner
   above vdd, so the next decision starts biased. Drawing every device 3.2 um wide spaced the
   risers of its terminals and brought the hysteresis to 1.1 mV at typical and -0.4 mV at fast,
   with a decision in 1003 and 811 ps. At slow the weaker precharge still leaves 10.1 mV and the
   row is missed (``signoff run signoff/strongarm.toml``). Mirroring the columns of the devices
   right of the axis made the systematic offset worse (-12 mV against -3 mV) and was taken back.
   The next step is a compact drawing of the latch and precharge devices around the pair, or
   larger precharge devices. Open.

Window edges wider and the path slower on the drawn detector
   The first drawing of the detector moved both window edges out by about 1.6 mV
   (``benches/window_edges.sp``, fast: 24.5 and 22.8 mV against 23.0 and 21.4 mV on the schematic),
   and in the whole-circuit window bench at typical it took 2.2 to 2.3 ns from X to 90% of the first
   segment's current against 0.85 to 0.9 ns (``signoff sim`` of a copy of ``signoff/coprail.toml``
   with the detector alone drawn). Runs with the extracted capacitance in part showed that X's own
   wiring gave 0.2 mV, the sense outputs about 0.8 mV and the starved second stages' outputs about
   0.7 mV. The sense outputs carried about 40 fF of wiring each, most of it in the risers of their
   four PMOS legs, which crossed the whole 28 um channel to tracks next to the NMOS row. Moving the
   first stages' outputs, the legs, the tuning gates and pbias to the tracks next to the PMOS row
   halved that to about 19 fF, and placing each command gate beside its own detector helped a
   little. The path now takes 1.5 ns to S1 and 2.2 ns to snk1 with the detector alone drawn, and the
   lower edge is 24.2 mV at fast, still just outside 24 mV. The second stages' outputs still carry
   about 33 fF, running to the in_range gate at the left end. Open, with the detector's delay.

Detector redrawn with short internal nodes
   With the hold enables added, the whole-circuit window bench at typical on the drawn blocks took
   1652 ps from X to 90% of S1's current and 2358 ps to snk1's, against 853 and 898 ps on the
   schematic (``signoff sim signoff/coprail.toml window --corner typical``). Every detector node
   ran on a Metal4 track of a 70-track channel, so the risers of the starved stages' outputs
   crossed up to 35 um and the second stages' outputs ran to in_range at the left end. Sharing
   tracks between nets that lie apart brought the channel to 24 tracks, and each command gate and
   each in_range input was moved beside its own detector (1402 and 1808 ps). The extracted
   couplings then showed that the gate and drain risers of one device, at the minimum pitch, put
   up to 6 fF of Miller charge on ehi1 and elo1 and 4.5 fF of pbias on each sense output. Drawing
   each gate's column at the device's end and the devices on the second-stage outputs 2.6 um wide
   gave 1264 and 1501 ps. Joining each tuning switch to its leg by a Metal1 strap took the twelve
   leg nodes off the channel (1179 and 1464 ps), and blank tracks about the second-stage outputs
   gave 1183 and 1362 ps. A switching in_range track three tracks above X had moved the lower edge
   out by 0.5 mV. Moved above the outputs, it gives 1167 and 1362 ps with edges of 21.8 and 15.3 mV
   (schematic 19.9 and 16.9 mV). The block's window row now passes at every corner (``signoff run
   -j 2 signoff/lock_range.toml``: 1.48, 4.11 and 3.62 mV at typical, slow and fast). The fast
   nodes still carry 5 to 14 fF of wiring (on the sense outputs a third of it is the sense
   devices' own strips), so the path is still 37% and 52% slower than on the schematic. Moving
   the sense outputs' tracks next to the PMOS row, or a static track beside them, left their
   extracted wiring within 2 fF of this and was not kept. The next step is a stacked drawing of
   each leg with its switch and of the source devices on one diffusion, so that each sense output
   has one riser from each row. Open, with the detector's delay.

Whole circuit on the redrawn blocks
   With the layout keys of all five drawn blocks back in a copy of ``signoff/coprail.toml`` and
   only the wires between blocks estimated, ``signoff sim ... regulator --corner typical`` gave
   168.7 mV of undershoot against 120 mV, 123.9 mV of overshoot against 100 mV and 189.3 ns of
   recovery (schematic in CI: 101.6 mV, 94.6 mV and 67.0 ns), with the function, ripple (9.3 mV),
   start-up and quiescent rows still met. The run took 2150 s of CPU against 807 s on the
   schematic. The window bench on the same netlists gave 1167 and 1362 ps to S1 and snk1; on the
   second edge, with X just past it, 2132 ps to src2 against 1304 ps, because elo2's pull-down is a
   quarter unit against the 6 um PMOS gate of the source command and its wiring. The second
   segments carry most of the current, so their slower path is the likely cause of most of the
   added undershoot, rather than the first segments' 314 ps. The first 0.5 us of the same run took
   117 s against 107 s on the schematic, so the extra CPU comes later, in the steps, and not from
   the 385 single-finger devices that Magic writes for the drawn blocks. Merging those fingers into
   multi-finger devices was tried as a speed-up and dropped, because the kit's model gives a
   multi-finger device less gate capacitance than its fingers apart (7.3 against 9.7 fF for 8/0.14
   in four fingers), which moved the edges by 1 mV and the path by 60 to 85 ps. At that CPU rate
   the regulation samples (377 to 635 s on the schematic) would come near or past their 25 minutes,
   so the whole-circuit rows stay on the schematic with its estimated wire loads. Open, with the
   detector's delay.

Coupling ratio against the comparator's real load
   With the comparator and the detector on X at their trip point, a 5 mV step of VREG moves X by
   0.858 of it at typical on the drawn capacitor, and 0.859 on the schematic
   (``benches/coupling_ratio.sp``), against the plan's 0.95 for 100 fF of gates. The inverters'
   gain puts their Miller charge on X, an effective load of about 330 fF. The window edges as
   measured already include it. Open, for the plan.

Proportional source short at ss and 100 C
   At the ss_hot crossing (ss, 1.14 V, 100 C) the proportional segments give 18.28 mA of source and
   19.38 mA of sink, against the 19 mA that the prop_source and prop_sink rows ask at the slow
   corner (``make crossings``, prop_units bench, commit 059a5ef). At 140 mV of headroom the PMOS unit
   loses about 10% of its current from -20 C to 100 C (0.661 to 0.598 mA). Next step: about 17%
   more S2, which also brings the slow corner up to the plan's 21 mA (20.20 mA now).

Window edges outside 12 to 30 mV at the end tuning codes
   At code 000 on both pins the first edges are 0.55 to 5.04 mV at every corner, and at fast src1
   is high while VREG sits at its reset level, so S1 would be on in lock. At 111 the first edges are
   31.1 to 49.4 mV, and at the ff corners at 100 C the upper second edge lies beyond the bench's
   +80 mV (``make tuning-edges``, window bench, commit a8b7b3b). The lower tuning legs add up to
   1.05 unit currents against the first lower detector's fixed 1.13, so with every leg on it carries
   about 2.2 units on its 2 sense units and loses its skew; the upper side mirrors it. Next step:
   smaller legs about a stronger fixed skew, chosen from a sweep of codes at fast and at ff_cold.
   Until then the lowest usable code is 011 (tune_lo 010 alone), from the ff_cold crossing.

Upper second edge too far out
   The upper second edge sits at 2.7 to 3.0 times the first at every corner (47.3 against 16.9 mV
   at typical, ``make crossings``), where the plan puts it at twice; the lower side gives 1.8 to 2.0
   times. The second upper detector's fixed current (2.37 units on one sense unit at the default
   code) is the lever. Scaled by the logarithm of the current ratio from the two edges measured,
   about 1.9 units would put it near twice the first edge, a hand estimate that is not run yet.

Window edge mismatch twice its budget
   Over 100 fixed-seed samples at typical the first window edges have a sigma of 5.80 mV (lower)
   and 6.32 mV (upper) against 3 mV, and the smallest edge is 3.86 mV (``make window-mismatch``,
   commit a8b7b3b). The two edges correlate at -0.45, so about 4.1 mV comes from the centre
   inverter's trip point and 4.1 to 4.8 mV from each detector. The likely cause is the kit's
   length mismatch on the 0.14 um sense devices and second-stage NMOS, which the plan's area
   estimate leaves out. Next step: a sensitivity run, one device at a time, then longer sense
   devices with the gate load on X held.

Tuning code 011 to 100 moving the edges by half a millivolt
   ``make window-codes`` (the drawn detector on its extracted netlist, tune_lo = tune_hi) gave
   edges of 19.3 and 16.8 mV at 011 and 19.8 and 17.5 mV at 100 at typical, where every other code
   step moves them by 4 to 8 mV. Each adjacent pair of codes differs by the same 0.6 unit widths of
   tuning leg, but every leg has the same 0.6/0.13 um switch, so the 2.4 um leg of bit 2 is held
   back by its switch and gives less than the 0.6 and 1.2 um legs together. The next step is
   switches scaled with their legs, then the default code re-centred. Open. The same record lost
   its run at code 101 at typical to "timestep too small" in the operating point.

Swing above VREF after the up step
   The datasheet's step plot (from the regulator runs of the CI run on a clean clone of 1397606)
   shows VREG at up to 1.089, 1.063 and 1.111 V within 100 ns of the 1 to 20 mA step at typical,
   slow and fast, as the source and sink segments take turns for about 30 ns. The overshoot row
   takes only the 20 to 1 mA step, so no row holds this swing. It comes with the detector's delay.
   Open.

Regulator blind at tuning code 000
   With 000 on both pins the regulator bench at typical locked at 835 ns but never released X:
   rst_x stayed high, arm never rose, no segment command rose, and the 1 to 20 mA step pulled VREG
   down to 7 mV while lock stayed high (``make tuning-codes``, commit 746569c, 784 CPU seconds). The
   first release waits for a cmp change with in_range high, which the 2.4 and 2.7 mV edges most
   likely never give. The stability row read 0 ns because the path was never armed. The fix is
   the one for the tuning legs in the entry on the end tuning codes. The controller could also
   flag a first release that never comes, since lock alone does not show it. At 111 the regulator works but
   misses the undershoot (122.1 mV) and overshoot (110.4 mV) rows, 993 CPU seconds.

Sequences benches
-----------------

The entries below come from the sequences decks (``signoff sim signoff/coprail.toml sequences_X
--corner typical``), in which the bench starts each load step from what the controller shows on
its pins.

Forced refresh in the middle of a step that came just before a refresh
   With the 1 to 20 mA step starting 4.9 ns before an ordinary refresh (an earlier form of the
   sequences_c deck, whose bench flop switched 0.1 ns after its clock edge instead of 1 ns), VREG
   fell 493 mV. The LTTC latch did its part: src1 and src2 were on during the refresh. Traced with
   ``make cosim-trace`` on that deck at typical (cycle N is the clock edge at 4N - 2 ns):

   ::

      cyc: 343 rel 1 en 1 st 4 cmp 1 src 00 snk 00 rst_x 1 arm 1 due 0/0 dis 0 blank 3 code 0/24
      cyc: 344 rel 1 en 1 st 4 cmp 1 src 10 snk 00 rst_x 0 arm 1 due 0/0 dis 0 blank 2 code 0/24
      cyc: 345 rel 1 en 1 st 4 cmp 1 src 10 snk 00 rst_x 0 arm 1 due 0/0 dis 0 blank 1 code 0/25
      cyc: 346 rel 1 en 1 st 4 cmp 1 src 00 snk 10 rst_x 0 arm 1 due 0/0 dis 0 blank 0 code 0/25
      cyc: 347 rel 1 en 1 st 4 cmp 1 src 00 snk 10 rst_x 0 arm 1 due 0/0 dis 1 blank 0 code 0/26
      cyc: 348 rel 1 en 1 st 4 cmp 1 src 00 snk 10 rst_x 1 arm 0 due 0/0 dis 0 blank 3 code 0/26
      cyc: 351 rel 1 en 1 st 4 cmp 1 src 11 snk 00 rst_x 0 arm 1 due 0/0 dis 0 blank 0 code 0/28
      ctrl: cycle 352 state 5 coarse 4 fine 28

   The step began at cycle 342. src1 came through the synchroniser in cycles 344 and 345, while the
   three cycles of blanking after the refresh of cycle 343 were still counting, so its edge never
   entered recover. The segments then took turns at about the clock period, with the sink's pulse
   on the clock edge, so the synchroniser saw snk1 alone, against cmp, for two cycles, and the
   controller took a forced refresh in cycle 348 with arm low while the rail was 19 mA short. X was
   re-centred at the drooped level, every command dropped, and VREG reached 0.51 V before the
   second segments came back in cycle 351. The plan's state table has a src1 edge in lock enter
   recover, and knows no blanking. With the step 3.9 ns before the refresh, as the committed deck
   places it, the synchroniser saw src2 once the blanking ended and the undershoot was 97.1 mV.
   Open, with the controller.

Undershoot of a step inside a refresh
   sequences_b at typical gave 149.2 mV for the 1 to 20 mA step started inside a refresh, against
   120 mV, close to the 148.3 mV of ``make refresh-step`` (the release latch lets S1 on about 1.9 ns
   after the step begins, in the entry above on the deep undershoot). Open, with the detector.

No lock after a large step at 20 mA or back to 1 mA
   After the 20 to 1 mA step inside a refresh (an earlier form of sequences_a that ran on for 900
   ns after it, typical) lock came back for 8 ns and was lost again; src1 and snk1 then pulsed in
   turn every 32 ns, and lock had not returned at the end. In an earlier three-step form of
   sequences_d, a 3 to 20 mA step left snk1 and snk2 pulsing every 3 to 7 ns, with VREG between
   0.983 and 1.014 V and lock low, for the last 870 ns of the run. After the 20 to 1 mA step in the settle after a recovery (sequences_c, typical) VREG
   went into a 40 ns cycle between 0.983 and 1.035 V with lock low to the end of the run, so the
   recovery has no figure. This is the segments' oscillation of the entries above. Because a step
   after such a one would never find a refresh, each sequences deck ends on its step at 20 mA or
   its step back to 1 mA, and the cases take five decks where the plan has one.

A comparison in a B-source read zero
   The first sequences decks chose their last step by ``{steps == 3}`` inside a B-source, which
   ngspice reads as 0, so a deck never saw its last step finish and ran on to its 900 ns idle limit.
   The comparisons now sit in ``.param`` lines, where they read 1 or 0 as meant.

Operating point at slow with the 50 ohm start-up load
   sequences_a failed at slow before its first time step: gmin and source stepping both failed,
   and every node of the macro read NaN. With the 50 ohm load taken out, the operating point at
   slow converged at once, and a ``.nodeset`` of VREG to 0 V did not help. The resistor now comes
   in over the first 5 ns of the run, well before enable at 20 ns, so the operating point sees no
   load and the rail starts from about 0.87 V and discharges into the domain's 10 ns time constant.

Start-up into 50 ohm just over 1.5 us at slow
   ``signoff sim signoff/coprail.toml sequences_a --corner slow`` gave 1510.8 ns from enable to
   within 20 mV against 1500 ns (1362.9 ns at typical, 1235.9 ns at fast), with a peak of only
   1.004 V. The plan's hand figure was about 1.4 us. The ramp reaches the 20 mA only by its
   acceleration, so the next step is to start the doubling earlier than 160 cycles when cmp is
   still high, or to raise its ceiling of 16 fine steps, and to check the light-load peak at fast
   against 1.08 V after either change. Open.

Overshoot of the step inside a refresh at fast
   The 20 to 1 mA step inside a refresh overshot by 104.1 mV at fast against 100 mV (95.6 mV at
   typical, 89.3 mV at slow, sequences_a), a few mV above the ordinary step's 93.9 mV at fast in
   the regulator bench. It comes with the detector's delay. Open, with the detector.

Regulation samples with the window left off VREF at fast
   With the controller kept above, ``signoff sim signoff/coprail.toml regulation --corner fast
   --samples 8`` gave 59.9 and 29.7 mV in samples 6 and 7 (the others 2.6 to 19.1 mV). In sample 6
   the sink segments stay on after the 10 mA step while VREG sits 80 to 100 mV below VREF, and the
   source segments stay off: X was reset while the two second segments were taking turns, so the
   window is centred far from VREF. A second segment is taken for a load step whatever cmp says,
   so a second segment that disagrees with cmp for many cycles never forces the refresh that would
   re-centre X. The next attempt is to force it after a few cycles of such disagreement. Open.

Sequences deck a stopping at slow
   With the controller kept above, ``signoff sim signoff/coprail.toml sequences_a --corner slow``
   stops with "timestep too small" at 2.03 us, after its 20 to 1 mA step, so none of its figures
   stand at slow (the run of the previous controller finished, with 1510.8 ns of start-up).
   ``sequences_e``, which starts up the same way, stops at the same instant, 2.02875 us. In the
   table that deck a wrote, lock rose at 1683 ns and X was released at 1695 ns; from then to the stop
   VREG stays at 1.001 V with every command low, no step has started, and the first refresh would
   be due only at about 2195 ns. Nothing that the table holds moves at the stop, and the cause is
   not found yet. Open.

Controller
----------

Controller misses found by its own testbench
   The first run of the controller's testbench (``signoff sim signoff/coprail.toml logic --corner
   typical``) gave 23 failed checks. After a second step in the same direction, recover never ends:
   once the 6-cycle hold has expired S2 and snk2 take turns, and recover moves the code 4 units a
   cycle each way without reaching a reversal at a step of one. From a proportional edge to lock
   took 39 and 49 cycles at slow against 13, 17 of them in settle, whose four reversals at a step
   of one alone take at least 8. A 22 mV window offset is never caught, because the first segment
   pulses and the synchroniser never sees it against cmp on two edges in a row. The settle after
   recover is blanked for 3 cycles although X is not reset. Each case and its fix are open, in
   ``doc/logic_bench.rst``.

Setup missed in the stock flow
   The flow bench gave -4.227 ns of setup slack at slow and -1.095 ns at fast (``signoff sim
   signoff/coprail.toml flow --corner typical``). At the slow Liberty corner the next-state logic
   from the step through the code arithmetic to the thermometer registers takes about 5.5 ns
   against the 4 ns cycle, and cmp, valid 1 ns after the falling edge, feeds that logic directly.
   Synthesis against the slow library or with tighter ABC targets left the depth the same. The
   next step is cmp registered and the thermometers decoded from registered counts, which costs
   loop cycles that the plan's latency budget must allow. Open, in ``doc/flow.rst``.

Detector
--------

Turn-off three times the turn-on, and the budgets missed with the extracted loads
   The first cut took 1.81 ns from X back through the lower edge to 10% of S1's current and
   1.77 ns for S2, against 0.85 and 1.62 ns of turn-on (the window bench with its turn-off
   measures and the new port loads, at typical, on the first cut's detector). The way back ran through the
   starved pull-up of the second stages. The source devices of both stages now have their gates
   on a MIM from the stage input, settled to pbias through rhigh, so each stage is class A at its
   trip point and pushes and pulls on a fast step, and the source command gates pull down with
   4 um. With the unit current raised to about 57 uA (650 uA at typical) the turn-off is about
   the turn-on: 853, 853, 1080 and 887 ps for S1, S2, snk1 and snk2 against 855, 1026, 983 and
   1006 ps of turn-on at typical, 1120 to 1510 ps at slow and 667 to 771 ps at fast (``signoff sim
   signoff/coprail.toml window --corner typical``, and slow and fast). That meets neither the
   turn-on budget of 0.8 ns nor the turn-off budget of 0.6 ns. Without the coupled gates the
   first stages at the former unit current gave 1117 ps on and 1416 ps off for S1 against 985 and
   1071 ps with them, so the push-pull action is worth about 12% on and 25% off. Second stages of
   half a unit instead of one, a 10 um pull-up on src2, a
   stronger sink gate and larger coupling MIMs each moved a figure by at most 50 ps and traded
   one segment against another, and were not kept. The four MIMs load X, which now moves 37 mV
   for the 47.5 mV step against about 41 mV before. The lag is each stage's gain times its output
   capacitance over gm, in the first and the second stage alike (0.27 and 0.47 ns in a run at the
   former unit current with 14 fF and 11 fF of wiring), so the next step is a first
   stage of low gain whose trip point is still set by the centre's ratio, for example a load
   returned to a replica of the centre's trip point, followed by the high-gain replica. Class-AB
   inverters on one starved rail were not tried: at slow a self-biased CMOS centre at 38 uA needs
   its rail at 1.12 V of the 1.14 V supply, and a shared starved rail moves every trip point
   while X stays outside the window. Open.

Window edges and tuning after the revision
   At the default code the first edges are 19.6 and 18.6 mV at typical, 17.2 and 15.9 mV at slow
   and 23.2 and 23.0 mV at fast, and the second edges 1.45 to 1.52 times the first (window bench).
   The upper edge still spreads more than the lower (1.44 against 1.35 from slow to fast),
   because its sense device runs above the unit density. Only the first detectors have tuning
   legs now, each about 1 mV a step: code 000 gives 15.9 and 14.6 mV at typical, 14.3 and 12.6 mV
   at slow and 18.6 and 18.0 mV at fast, code 111 gives 22.5 and 21.8 mV at typical, 19.6 and
   18.6 mV at slow and 26.9 and 26.7 mV at fast, and the second edges stay within 0.25 mV of the
   default code's (``signoff sim signoff/coprail.toml window --at tune_lo=0 --at tune_hi=0``, the
   same at 7). Codes 001 to 110 were not run.

Window edge mismatch after the revision
   Over 20 fixed-seed samples at typical (``signoff sim benches/window_mismatch.toml window
   --corner typical --samples 20 -j 2``) the first edges have a sigma of 6.24 mV (lower) and
   7.35 mV (upper) against 3 mV, over the 16 samples that gave figures, and the smallest edge is
   3.49 mV. In the other 4 the upper second edge came before the first, which the window
   testbench refuses, because the 1.5 ratio leaves only about 9 mV between the edges. The first
   cut had 5.80 and 6.32 mV over 100 samples. Likely causes, not separated yet, are the coupling
   MIMs on X (X now moves about 0.78 of VREG against 0.86, so a trip-point error counts more at
   VREG), the one-unit second stages and the tuning legs. The 100-sample run was not made. Open,
   with the sensitivity run of the earlier entry.
