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
   The regulator bench at typical at both settings (the deck that ``signoff sim`` writes, run
   directly) moved every figure by less than a tenth of its margin but the recovery: 58.2 ns at 1e-3
   and 104.5 ns at 1e-4, where the 1e-4 run had one more excursion past 20 mV while the proportional
   path was still active. The 1e-4 run took 2127 s of CPU against 913 s and would not fit CI, so the
   decks keep 1e-3, and the recovery is listed unmet with the 1e-4 figure.

Trapezoidal rule and the logic input delay
   The whole-regulator decks take the trapezoidal rule in place of gear and a 20 ps controller input
   delay in place of 1 ps. On 500 ns of start-up at typical gear took 17758 time points and the
   trapezoidal rule 13807; trtol, TMAX, KLU and slower clock edges moved the counts by under 6%. The
   regulator bench at typical under both rules moved every figure by less than a tenth of its row's
   margin (settle error 1.564 and 1.564 mV, undershoot 325.7 and 326.4 mV, recovery 186.0 and
   186.1 ns). The delay change itself moved the chaotic figures, because it moves where the
   controller samples its inputs against the clock.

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
   With the up step about 1 ns later against the clock the regulator at typical gave 325 mV of
   undershoot. The synchroniser passed S1 and S2 on 8 ns after the step, when they had already
   carried VREG past VREF, so cmp disagreed, the controller took the forced refresh meant for a
   window centred off VREF, and with arm low X followed VREG and every command dropped while the rail
   was 19 mA short (traced with ``make cosim-trace``). Fix: a second segment on is taken as a load
   step whatever cmp says, a first segment that agrees with cmp enters recover, and only a first
   segment that disagrees for two cycles with both second segments off forces the refresh. The
   regulator then gave 107.2, 113.8 and 105.5 mV at typical, slow and fast (``signoff sim
   signoff/coprail.toml regulator --corner C``), but ``make refresh-step`` still 148.3 mV, because
   the release latch let S1 on 1.9 ns after the step began, and 13 of 24 regulation samples gave no
   figure in the CI run of f5b189d while the segments oscillated. Open, with the detector.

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
   With the detector's 0.9 ns delay a second segment carries VREG past the opposite second edge
   (about 135 mV in 0.9 ns at typical against a 57 mV window), so the two second segments took turns
   every 5 ns after the 10 mA step and the swing hid the rail's mean from cmp (``signoff sim
   signoff/coprail.toml regulation --corner typical --samples 8``). Five controller attempts were run
   on the schematic with the regulator and regulation benches. Holding the opposite second segment
   for 4 cycles once collapsed the rail to 0.34 V when the source's was held; a coarse tracker that
   followed the commands overran the load by 31 mV; both were dropped. Kept: the opposite second
   segment is held for the first 6 cycles of recover, a recovery that finds both directions on goes
   up, in settle only a second segment returns to recover, lock needs its reversals with the path
   quiet, and while one second segment alone is on the code moves 4 units a cycle. Regulator at
   typical, slow and fast: recovery 67.0, 81.2 and 94.9 ns (242 ns at slow before), undershoot
   101.6, 113.7 and 97.6 mV. Open: the down step sets the recovery, because lock is taken with the
   code about 0.5 mA short and S1 fires every 16 ns until the integral steps make it up.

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
   The first drawing of the StrongARM showed 23.6 mV of hysteresis (StrongARM bench on the extracted
   block, typical). The 8.8 fF between the two latch nodes left the node that fell still rising at the
   end of the precharge. Inputs beside the NMOS row, matched tracks and devices drawn 3.2 um wide
   brought it to 1.1 mV at typical and -0.4 mV at fast (decisions in 1003 and 811 ps), but at slow the
   weaker precharge leaves 10.1 mV and the row is missed (``signoff run signoff/strongarm.toml``).
   Next: a compact drawing of the latch and precharge about the pair, or larger precharge devices.
   Open.

Window edges wider and the path slower on the drawn detector
   The first drawing of the detector took 2.2 to 2.3 ns from X to 90% of the first segment's
   current against 0.85 to 0.9 ns on the schematic (window bench at typical, detector alone drawn),
   and moved the edges out by about 1.6 mV. The sense outputs carried about 40 fF of wiring each
   (their PMOS legs' risers crossed the 28 um channel) and the second stages' outputs about 33 fF
   (to in_range at the left end). Moving the first stages' nets beside the PMOS row and each command
   gate beside its detector gave 1.5 ns to S1 and 2.2 ns to snk1. Open, with the detector's delay.

Detector redrawn with short internal nodes
   Redrawn with shared tracks (24 instead of 70), each command gate and in_range input beside its
   detector, gate columns at the device ends and the tuning switches strapped to their legs, the
   drawn detector takes 1167 ps to S1 and 1362 ps to snk1 against 853 and 898 ps on the schematic
   (``signoff sim signoff/coprail.toml window --corner typical``; 1652 and 2358 ps before), with
   edges of 21.8 and 15.3 mV, and its own row passes at every corner (``signoff run -j 2
   signoff/lock_range.toml``). The fast nodes still carry 5 to 14 fF of wiring. Next: a stacked
   drawing of each leg with its switch, so that each sense output has one riser from each row.
   Open, with the detector's delay.

Whole circuit on the redrawn blocks
   With the five drawn blocks' layout keys in a copy of ``signoff/coprail.toml``, ``signoff sim ...
   regulator --corner typical`` gave 168.7 mV of undershoot, 123.9 mV of overshoot and 189.3 ns of
   recovery (schematic 101.6 mV, 94.6 mV and 67.0 ns) in 2150 s of CPU against 807 s. On the same
   netlists the path to src2 near the second edge takes 2132 ps against 1304 ps, so the second
   segments' slower path likely gives most of the added undershoot. Merging Magic's fingers into
   multi-finger devices was dropped, because the kit's model gives them less gate capacitance. The
   whole-circuit rows stay on the schematic. Open, with the detector's delay.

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
   With the 1 to 20 mA step 4.9 ns before an ordinary refresh (an earlier form of sequences_c),
   VREG fell 493 mV. Traced with ``make cosim-trace`` at typical: src1 came through the synchroniser
   during the three blanking cycles after the refresh, so its edge never entered recover; the
   segments then took turns at about the clock period, the synchroniser saw snk1 alone against cmp
   for two cycles, and the forced refresh with arm low re-centred X at the drooped level while the
   rail was 19 mA short. With the step 3.9 ns before the refresh, as the committed deck places it,
   the undershoot was 97.1 mV. Open, with the controller.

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

Settle swung for ever once every pulse was caught
   With the command catchers in place, the logic bench (``make logic``) showed settle never
   locking in the T3 case and at slow after a step: each caught first-segment pulse restarted the
   fine tracker at 12, or doubled its step, and the tracker kept stepping by 3 to 12 while cmp
   held, so VREG swung by about 30 mV and fired the first segments again. A restart now moves the
   code by 12 once, waits a cycle and goes on at a step of one, and only when the step is down to
   one or two and the segment does not point against the last restart. Settle no longer doubles
   its step, and a pulse caught in the three cycles after a restart, which fired before it, does
   not restart it again. Lock still takes 24 cycles after the T3 pulses and 42 to 69 at slow
   after a full step, against 13. Open, in ``doc/logic_bench.rst``.

A forced refresh that waited for a cmp change never came
   In s1_fall_inside_refresh (``make logic``) the code reached 0 with X 23 mV high and S1 pulsing,
   so VREG stayed above VREF and cmp never changed, and the forced refresh, which now waits for a
   cmp change, never came. It is now taken after six cycles of a steady cmp. Fixed in commit
   9773d80.

Regulator bench stops in lock before the down step
   Two runs of the regulator bench at typical (``signoff sim signoff/coprail.toml regulator
   --corner typical --out /tmp/ctrl/reg1`` and ``reg2``, controllers of commits 86e898a and
   c65d5c0) stopped with "timestep too small" at exactly 2.05652 us, locked at 20 mA with every
   command low, about 10 ns before the 20 to 1 mA step. Their output files are identical up to
   there. Taken from the stopped table with the bench's own measurement code
   (``coprail.post_regulator`` and ``coprail.measure``), the ripple is 5.40 mV, the up step gives
   101.62 mV of undershoot and 43.70 ns of recovery, and VREG reaches 1.0888 V while S2 and snk1
   ring for about 20 ns, the same as the previous controller's 5.4 mV and 101.6 mV. The down step, which sets the recovery row,
   was not reached. A third run with the tracing model (``make cosim-trace``, ``--out
   /tmp/ctrl/reg3``) stopped at the same instant: the controller had locked at cycle 448 (coarse
   17, fine 34) and printed nothing more, so no state change, command or reset of X comes near the
   stop. It also showed a forced refresh in the settle after the up step (cycle 426), asked for by
   first segments seen against cmp during recover, which was harmless there because no segment
   was on. This looks like the stop of sequences_a and sequences_e at slow recorded above, and its
   cause is not found. Open.

Handover of the catchers in the whole circuit
   On main with the gated weak switch, the first-cut push-pull detector and the replica-held
   segments, the controller with the command catchers, the fine restart and the forced refresh
   after a cmp change (commits 86e898a to 5855091) gave a recovery of 241.7 ns at typical and
   327.4 ns at slow (slow with the first cut's segments), where VREG wandered by about 25 mV for
   200 ns after the 20 to 1 mA step while S1 and snk1 pulsed now and then; at fast it lost lock
   168 ns after the first one and never held it again in the 4.5 us run, so no step was made
   (``signoff sim signoff/coprail.toml regulator --corner C``). The previous controller on the same
   circuit recovered in 90.2 ns at typical. The catchers' controller was taken back out of main
   and kept on its branch, with its testbench (12 failed checks against 23) and these notes; the
   next step is to run its restart rule against the whole circuit at fast, where the fine step is
   largest, before the testbench's cases.

Weak switch
-----------

Weak switch as a stack of long NMOS stopped the trapezoidal rule
   The first weak switch of the LTTC was eight NMOS of 0.15/10 um in series between c1 and X,
   gates on vdd (a time constant on X of 0.47, 0.51 and 0.64 us at typical, slow and fast in a
   probe of the LTTC, detector and coupling capacitor). The regulator and sequences_b benches at
   typical both stopped with "timestep too small" at node X, at 1.83 and 1.53 us, in a quiet
   locked stretch (``signoff sim signoff/coprail.toml regulator --corner typical``). One 0.15/80 um
   device with the same resistance has no inner nodes and ran through (0.40, 0.41 and 0.57 us, and
   lttc_reset 38.3, 90.7 and 19.8 ns against 39.1, 99.3 and 19.9 ns with the stack). The stack ran
   through under gear (a copy of the decks, for the diagnosis only), so the single device is the fix.

Rail ringing for the whole window after the LTTC change alone
   With the weak switch always on, the strong switch only with arm low and the release latch
   removed, and the first cut's detector and segments, the regulator at typical gave 169.6 mV of
   undershoot, a recovery of 164.5 ns and a peak of 105.8 mV above VREF after the up step, against
   101.6 mV, 67.0 ns and 88.8 mV before (``signoff sim signoff/coprail.toml regulator --corner
   typical``, 843 s of CPU). S2 and snk1 took turns for the whole 150 ns after the step, where
   they had stopped after about 20 ns. The first cut breaks the relay rule by a wide margin (its
   turn-off delays are two to three times its turn-on), so whether the turns die out depends on
   small changes on X; the change is kept for the detector and segment repairs that close the rule.

Window moving with slow signals while the weak switch was always on
   The first weak switch was never opened, so X followed VREG with a 0.4 us memory. On main with the
   detector and replica levels merged, the window bench at typical gave an upper edge of 10.2 mV
   and an upper second edge at 2.04 times the first at fast (``signoff sim signoff/coprail.toml
   window prop_units --corner typical,slow,fast``), because X had re-centred during the 160 ns lower
   ramp and sat above its trip point when VREG came back; after a step the window would follow the
   rail the same way. The weak switch now closes only in a refresh with arm high (rst and arm), as
   the plan has it; X keeps its reset level between refreshes, and a drift that reaches an edge is
   taken by the forced refresh.

Replica-held segment levels
---------------------------

Source level held off VREG by the amplifier's own offset
   With the level on the output of a five-transistor amplifier (PMOS pair at the 0.4 taps, NMOS
   mirror), the output sat 0.15 to 0.3 V from the mirror's diode, and the replica's drain settled
   at 0.978 V at slow and 1.039 V at fast instead of 1.0 V. The replica then ran at the wrong
   drain-source voltage in triode, and the source set spread 16.95 to 26.18 mA, 1.54 from slow to
   fast (prop_units, slow and fast, first sizing). Longer pair and mirror (8 and 16 um) and about a
   third of a unit of rsil in the lower leg of the reference chain, whose rise at fast lowers the
   tap target, brought the spread to 21.59 to 26.20 mA, 1.21.

Sink amplifier without headroom at slow
   An NMOS pair at VREG into a PMOS mirror needs about 0.6 V for the mirror and 0.5 V for the pair
   at ss, -20 C, more than the 1.14 V supply leaves, so the pair sat in triode, the sink level fell
   to 0.5 V and the sink set gave 0.002 mA at slow (prop_units, slow). The sink level is now an NMOS
   diode fed by three copies of a saturated PMOS reference, and needs no amplifier of its own.

Source level loop too slow to recover or start
   With 17 pF on the amplifier's output the loop took about 3 us to settle a 10 mV step of VREG and
   did not recover from one switching of S2 within 3 us (replica_step, typical). The level is now
   a PMOS diode whose current the loop trims, and it recovers to within 1% in 608, 388 and 625 ns
   (typical, slow, fast). The loop itself is still slow, because the level's own pole (diode
   1/gm against 29 pF) sits near 1.5 Mrad/s: 90% of a step takes 2.0 us at typical, and the level
   is within 3 mV of its final value only 2957, 3000 and 3149 ns after the supply ramp
   (replica_startup), against the 1000 ns row. The sink level starts in 826, 1015 and 634 ns.
   Open. The next step is a small pilot diode on the same trim for the replica's gate, so that the
   loop no longer sees the decoupled level.

Sink reference loop rang
   With 1 pF on the sink reference level, a 10 mV step of VREG overshot by 10.2% (replica_step,
   typical). 5 pF, split between the rails so that the level starts near its final value, gives
   0.83% at typical and at most 1.37% at the corners.

Turn-on slower with the gates pulled to the level
   The first drivers pulled S1's gate to a level 0.3 V above ground at typical, and S1 took 79 ps
   from its command against 62 ps before (prop_units, typical). The pull-downs were widened to 36
   and 110 um, so S1 and S2 now load src1 and src2 with 53 and 142 um of gate against 12 and 40 um
   before. Every turn-on and turn-off from the command is now no slower than before at typical and
   slow, but the detector's outputs see about 3.5 times the load, and the window bench was not run.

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

Whole circuit
-------------

Start-up peak at fast over 1.08 V with the replica-held segments
   With the replica-held segments on main, the regulator at fast peaked at 1.0912 V during
   start-up against 1.08 V (1.064 V before, ``signoff sim signoff/coprail.toml regulator --corner
   fast``). Two 0.45 us start-ups from the same deck run directly, one with the first cut's arrays,
   follow each other within 2 mV up to the first crossing at 330 ns and then part: after the
   crossing the rail swings between about 0.90 and 1.09 V in both, because at fast the settle
   tracker adds 12 fine steps a cycle (about 0.85 mA) while the one-cycle-late cmp stays high, and
   which peak is highest turns on small differences (1.091 V with the replica's 23 uA more supply
   current, 1.053 V without). The segments are off throughout. The fix belongs to the controller:
   a settle step after the search scaled to the fast unit, or halved on the first cycle of cmp
   high. Open.


Model against the transistors off by 26 and 46% after the segment change
   The model bench on main with the replica-held segments gave 25.5, 5.6 and 45.8% at typical, slow
   and fast against 15% (``signoff sim signoff/coprail.toml model --corner typical,slow,fast``):
   the model 97.2, 105.1 and 91.7 mV, the transistor step 77.4, 99.5 and 62.9 mV. The transistor
   step's rail rested 12.1 and 19.1 mV below 1.0 V at typical and fast before its step (0.0 mV at
   slow), although its operating point trims the held code to 1.0 V, and its undershoot is taken
   from that rest; from 1.0 V its lowest point is 89.5, 99.5 and 82.0 mV, within 9, 6 and 12% of the
   model. Traced with ammeters in each block's VREG lead (a probe of the model bench's step deck
   at typical): the replicas do not move, but the bench raised arm 20 ns before it released X, so
   the weak switch closed for those 20 ns, its 80 um gate kicked X up, and the sink segments
   drew 3.8 mA for about 1 ns, 6 ns after arm rose. The controller raises arm with the fall of rst_x,
   so the bench now does the same, and holds X in reset from the start so that the trim's operating
   point sees the detector idle. The rest then sits within 0.1 mV of 1.0 V. At fast the second
   source segment then relays below the rest with the code held, so the first dip now ends where
   src1 falls again rather than where VREG regains its rest. The row is met: 4.1, 5.4 and 2.8% at
   typical, slow and fast (``signoff sim signoff/coprail.toml model --corner C``), transistor
   undershoot 93.3, 99.8 and 89.2 mV.

Weak switch kicking X as it closes
   The same probe shows the weak switch's gate charge (0.15 by 80 um, about 90 fF of gate) moving
   X up by 10 to 15 mV when it closes, and the whole-circuit refresh closes it for one cycle. In the
   regulator runs of the CI run of 00f0c3c no command fired during a refresh at any corner, and
   VREG stayed within 6 mV of 1.0 V, so in those runs the one-cycle refresh stayed clear of the
   first edges. A dummy switch of half the gate on X, driven by the complement, would cancel the
   charge. Open, with the LTTC's redraw.

Sink turn-on late on the drawn push-pull detector
   The first drawing of the push-pull detector (commit b1627dc) took 1325 and 1334 ps from X to
   90% of snk1's and snk2's current at typical, against 1007 and 1047 ps on the schematic with its
   wire estimates, while S1 and S2 stayed within 40 ps (window bench on a copy of
   ``signoff/coprail.toml`` with the detector's layout key). A copy of the deck with the internal
   nodes saved showed ehi1 on time and snken 400 ps after it. The sink enables (ud, udb, snken_b,
   snken), which the schematic takes as settled before X reaches an edge, carried 12 to 32 fF of
   wiring a node on gates of 0.3 to 1.2 um, and src2en and snk2en ran side by side in opposite
   directions with 16 fF between them. Moving the enables between the command gates, keeping
   rising and falling enables on tracks apart, standing the gates' PMOS on a rail of their own
   near the channel and placing the sink gates beside the enables brought snk1 to 1075 ps at
   typical, but it still took 1532 ps at slow against 1206 ps (commits c06ee65 to e88730c), and at
   slow snken came 465 ps after ehi1 (probe of commit 5dccfed). The sink NANDs and inverters now have twice their widths and udb
   four times: 971 and 963 ps at typical and 1290 and 1208 ps at slow (schematic 1007, 1047,
   1206 and 1250 ps). snk1 at slow is still 84 ps behind, mostly because ud falls through the
   LTTC's 0.3 um pull-down into 13 fF of the detector's wiring, and S1 is 20 to 50 ps behind on
   and off. Open, with the detector's delay.

LTTC and sink stage redrawn
---------------------------

Weak switch finger too narrow for a contact
   The row generator put a 0.16 um contact on each strip of a 0.15 um finger, so the 0.15/80 um
   weak switch could not be drawn. Fingers under 0.3 um now get the kit's dog-bone (a 0.3 um pad of
   Activ under each contact, the gate 0.14 um from it), and the redrawn LTTC passes DRC and LVS
   (``signoff run signoff/lttc.toml``).

Weak switch gate shorted to the bias resistor
   The first redraw put the rhigh over the middle of the weak switch, where its head's riser met
   the gate's riser, and LVS found weak joined to nbias. The resistor now starts past the gate
   column.

Sink segments in 1 um fingers
   Drawn as in the schematic, the sink stage would extract as 399 transistors, one a finger. In
   fingers of 7 um the segments carried 27.7 mA at slow against 21.6 mA (``signoff sim
   signoff/sink_array.toml sink --schematic``), because the 1 um fingers have a higher threshold.
   The segments are now 16.4 and 98.4 um in 8.2 um fingers, the buffers in 5 to 8.3 um fingers,
   65 transistors in all. prop_units on the schematic gives 22.06, 24.71 and 26.16 mA at slow,
   typical and fast against 21.49, 24.76 and 27.28 mA before, and turns the segments on and off
   within 3 ps of the earlier times or faster.

Level MIM over the kit's largest
   The 88 x 88 um MIM on the sink level failed MIM.g (at most 5625 um2 a MIM). It is now two
   44 x 88 um halves in parallel, in the schematic too.

Spacing and shorts in the sink redraw
   The Metal1 join between the replica's stacked fingers came 0.155 um from the next finger's own
   source bar (M1.b), so the upper two are drawn 2.4 um wide. In the resistor field, a net between
   two pieces took its riser from the first piece's far head, in the column whose near head
   already climbed to another track, and reference_drain, reference_tap and vreg_tap were one net
   in LVS; each such net now climbs from the second piece's head.

StrongARM hysteresis traced to the coupling of the latch nodes
   On the drawn block at slow, probes of the extracted netlist with some wiring capacitors removed
   (plain ngspice on the resolve deck of ``signoff run signoff/strongarm.toml``) gave: all as
   drawn 10.1 mV of hysteresis, outreg and outref without wiring 0.4 mV, their wiring halved
   1.1 mV and quartered 0.4 mV, their capacitance to vss and vdd removed 10.1 mV, their coupling to
   the drain node of the same side removed 4.9 mV, to the other side's 7.1 mV, to the output
   inverter of the same side 4.1 mV, both drain couplings and the inverter couplings removed 0.4
   mV. Three drawings were tried and dropped: the drain, output and latch nodes on neighbouring
   tracks (no trip point within 24 mV at typical), devices 2.4 and 4.4 um wide in place of 3.2
   (13.9 and 11.6 mV), and vss on the blank tracks between the latch nodes (17.6 mV, 33 fF on each
   output node). Next: a compact latch beside the pair, with the output nodes' wiring under half
   of today's 20 fF. Open.

Sink segments slower at slow with the extracted LTTC
   With the extracted LTTC and sink stage in a copy of ``signoff/coprail.toml`` (window bench), snk1
   took 1532 ps at slow from X to 90% of its current against 1202 ps on the schematic, while the
   extracted sink stage alone turns on as the schematic does (prop_units). The first redraw had put
   c1 on the weak switch's 80 um track, 21 fF in all; the starved gain stage then lifted c2 late,
   and ud fell late. With X on the long track instead and the gates on c2 drawn wide, c1 and c2
   carry 12.5 and 12.8 fF and snk1 takes 1314 ps at slow, 1011 ps at typical and 843 ps at fast
   (schematic 1202, 1006 and 844 ps). Halving c2's wiring in a probe gave 1237 ps. Tracks packed
   from a first drawing cut c2 to 10.8 fF but put it beside ud and c1, and gave 1327 to 1343 ps
   (removing the 1.1 fF between c1 and c2 in a probe of that drawing gained 47 ps), so the explicit
   order stays. Open, with the detector's delay.

Whole-circuit runs stopping under the trapezoidal rule
   The merged sequences deck a stopped at 2.92057 us at typical with "timestep too small, trouble
   with node vdd", and sequences_b with the LTTC's weak-switch dummy at 1.98047 us (``signoff sim
   signoff/coprail.toml sequences_X --corner typical``), as decks a and e had stopped at 2.03 us at
   slow. vdd sits behind the bench's 0.1 ohm on the level and trim reservoirs, a pole of a few ps
   against steps of 0.1 to 0.2 ns, where the undamped rule lets a disturbance ring from step to step.
   With ``xmu=0.45`` the same deck a ran through to its end (3.07 us). On the regulator bench's
   decks of the CI run of 00f0c3c, rerun with xmu 0.45 alone, every figure moved by less than a
   tenth of its row's margin but the recovery: at typical undershoot 92.7 against 93.0 mV,
   overshoot 86.8 against 87.1 mV, ripple 5.02 against 5.02 mV, settle error 1.01 against 1.01 mV,
   recovery 113.5 against 81.4 ns (the recovery turns on where an excursion past 20 mV ends, as the
   reltol pair showed); at slow 102.0 against 102.2 mV, 80.9 against 81.2 mV, 2.03 against 2.03 mV
   and recovery 30.7 against 31.0 ns. The iteration counts did not change (263 and 255 thousand
   against 261 and 253). The whole-circuit decks now take xmu 0.45.

Charge tolerance tried for run time
   ``chgtol=1e-13`` halved the iterations of the first 0.3 us of the regulator deck but stopped the
   run with "timestep too small" at 0.96 us; ``3e-14`` cut them by 23% at typical with every figure
   within a tenth of its margin, but moved the recovery at fast from 174.8 to 41.1 ns and the ripple
   from 11.3 to 8.8 mV, and stopped the slow run at 1.70 us, with xmu 0.45 too at 1.43 us. Not kept.
   A clock with smooth edges in place of the pulse source took 15% fewer time points but 7% more
   iterations. Not kept.

Steps inside a refresh against the weak switch's kick
   With the weak switch undamped by a dummy, X sat 10 to 14 mV above its centre for the whole
   refresh cycle (a probe of the model bench's step deck with a 4 ns refresh), so a load rise inside
   a refresh met its source edge that much further out. sequences_b at typical gave 126.7 mV of
   undershoot for the 1 to 20 mA step inside a refresh, with S1 and S2 relaying for 290 ns, and the
   1 to 3 mA step inside a later refresh fired both second segments (78 mV down, 81 mV up). With
   the dummy of half the gate on X the kick falls to -12 mV for the first half nanosecond and under
   1 mV after 2 ns, and the same deck (with xmu 0.45) gave 84.1 mV for the 1 to 20 mA step, 81.5 mV
   of overshoot for the 20 to 1 mA step before a refresh and 25.3 and 38.0 mV for the small rise
   (``signoff sim signoff/coprail.toml sequences_b --corner typical``). The 20 to 1 mA step inside
   a refresh still overshot 105.8 mV at typical in deck a. Open for that step.

Sequences decks merged
   The five sequences decks each started up, which was most of their time. They are now three that
   share their start-ups: deck a starts into 50 ohm and takes the 20 to 18 mA step, a 2 mA rise
   150 ns into the next lock and the 20 to 1 mA step inside refreshes; deck b the 1 to 20 mA step
   inside a refresh, the 20 to 1 mA step one cycle before one and the 1 to 3 mA step inside one;
   deck c is unchanged. At typical deck a took 820 s of CPU and deck b 900 s, against 1355 and 1324
   s for the decks they replace in the CI run of 00f0c3c (the cores shared in both).

StrongARM's compact drawing and the whole circuit's operating point at slow
   A compact drawing of the StrongARM (latch, inverters and precharge beside the pair, mirrored
   halves) with 1 um output precharge devices met strongarm_resolve at every corner on its own
   configuration (785, 1029 and 685 ps, 0.4 mV of hysteresis, ``signoff run -j 2
   signoff/strongarm.toml`` on branch ``sarm``). With it, and with the StrongARM's schematic of
   either precharge width, the whole regulator's operating point at slow found no solution on the
   extracted blocks (gmin and source stepping and the transient operating point all failed), nor
   with node sets taken from a converged run. A 1 Gohm shunt on every node let the operating point
   converge but stopped the transients at about 1.08 us at slow and fast. The previous drawing
   converges, so it stays, and the compact drawing waits on its branch until the operating point
   is understood. Open.

Runs stopping at the StrongARM's decision
   The stops under the trapezoidal rule that remain come 0.37 to 0.75 ns after the falling clock
   edge (1.92458 us at fast, 1.08857 and 1.42844 us at slow, 2.92057 and 1.98047 us at typical in
   the runs above), which is where the StrongARM regenerates. A run of a controller variant that
   saved every node near its stop showed both latch outputs falling together, with VREF pulled
   5 mV down by kickback and VREG within 0.5 mV of it, so the latch was near its balance point.
   Open, with the StrongARM.

Controller with a faster settle, not merged
   A controller with toggling command catchers and a settle that steps back at each reversal
   (branch ``ctrl2``, commit d08a13e) locked 559, 659 and 459 ns after enable at typical, slow and
   fast against 815, 843 and 691 ns, met startup_peak at every corner (1.015, 1.007 and 1.025 V)
   and cut the logic bench's failed checks from 23 to 11, but its regulator runs gave 25.2 and 48.9
   mV of ripple at typical and fast and 107 to 114 ns of recovery: the first ordinary refresh fired
   snk1 for about 1 ns and recover overshot the code after the up step (``signoff sim
   signoff/coprail.toml regulator --corner C``). Not merged. Open.

Whole circuit on the extracted blocks
   With the layout keys of the five drawn blocks in ``signoff/coprail.toml`` the CI script on a
   clean clone of f7245b7 (stopped before its end) gave the regulator bench at typical and slow,
   but it stopped at 1.92458 us at fast, 0.48 ns after a falling clock edge, and sequences_b at
   1.53254 us at typical, while all three sequences decks failed their operating point at slow
   (gmin and source stepping and the transient operating point). Taking out the detector's or the
   StrongARM's layout key let sequences_b converge at slow, but the regulator and sequences_a then
   failed there instead, and node sets from a converged run did not help. The whole-circuit
   benches are back on the schematics, whose operating points at slow converged in the regulator
   and both sequences decks that were tried. Open, with the operating point.


Regulation samples at slow without an operating point
   In the CI run on a clean clone of d269cf5 the regulation bench's slow samples 2, 4 and 8 stopped
   in their transient operating point with "timestep too small", so the row has no figure there,
   and typical sample 2 and fast sample 5 settled 21.8 and 21.0 mV from VREF. Not traced. Open.

Model bench at typical past its time-out
   In the same run the model bench's unit-current deck took 17 minutes at typical, with repeated
   gmin and source stepping in the operating points that follow its first three (11 s at slow), so
   the bench was stopped at its 20 minutes and model_undershoot had no figure at typical. In the
   CI run on a clean clone of dd27a53 the same deck took 12 minutes and the bench 848 s of CPU, and
   the row was met at 6.0 %. The time-out is now 40 minutes. The deck's slow operating points are
   not traced.
