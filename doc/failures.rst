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

Detector slow in the source direction, attempt 1
   The first cut took 1024 ps from X crossing the lower edge to src1 at half swing (window bench,
   typical). Its first stages were NMOS stages on PMOS current-source loads of about 17 uA, so with
   X falling they slewed at their bias current, and five gates followed. The first attempt made the
   detectors starved inverters with X on both gates and cut the gates to two on the source side and
   three on the sink side. It measured 978, 1394 and 769 ps from X to 90% of S1's current at
   typical, slow and fast, against 350 ps at typical and 500 ps at slow. The stage is still class A
   in effect: in moderate inversion at about 20 uA its gm is near 0.6 mS, so a 15 fF output moves
   0.3 V only about 0.6 ns after X passes the edge on a 47.5 mV/ns ramp. Open, with a second attempt
   on more current in the first-segment detectors.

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

Bench timer left floating
   The lock-timed decks first charged their timer capacitor from a current source with no DC path,
   and the operating point failed (singular matrix at the timer node). A 1 Gohm resistor to ground
   gives it one; its leakage over a microsecond is 0.1%.
