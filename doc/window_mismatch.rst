Window edge mismatch
====================

Each window edge is the distance between the trip point of a skewed detector inverter and that of
the centre inverter, whose input and output the reset switch ties together. Mismatch in either
moves the edge, and a shift of the centre moves the lower and upper edges in opposite directions.
The plan budgets a sigma of 3 mV for each first edge as seen at VREG, with about 1.1 um2 a device,
so that an edge less half the ripple, the drift of X and the centring error stays clear of the
locked ripple.

Run
---

``make window-mismatch`` runs the window bench at typical with 100 fixed-seed mismatch samples and
the default code 100 (``signoff sim benches/window_mismatch.toml window --corner typical --samples
100 -j 2``, the kit's ``mos_tt_mismatch`` and passive mismatch libraries, runs in
``build/window_mismatch/run``). The configuration adds stretch rows that take the sigma and the mean
of each edge over the samples. The run was made on commit a8b7b3b, whose cells are those of
ba721f2, and took 45 minutes on two cores of the shared machine, about 53 CPU seconds a sample.

Results
-------

Every one of the 100 samples ran and gave all its figures. The sigma is signoff's, over the 100
samples. The nominal column is the run without mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Mean
     - Sigma
     - Least
     - Greatest
     - Budget
   * - Lower edge, ``edge_lo_mv``
     - 19.95
     - 20.03
     - 5.80
     - 6.32
     - 31.90
     - sigma 3
   * - Upper edge, ``edge_hi_mv``
     - 16.92
     - 17.18
     - 6.32
     - 3.86
     - 29.64
     - sigma 3
   * - Second lower edge, ``edge2_lo_mv``
     - 37.47
     - 37.83
     - 6.20
     - 21.12
     - 56.26
     -
   * - Second upper edge, ``edge2_hi_mv``
     - 47.33
     - 47.43
     - 6.22
     - 32.75
     - 66.37
     -
   * - Source delay, ``x_to_s1_ps``
     - 853
     - 868
     - 59
     - 756
     - 1069
     - 350
   * - Sink delay, ``x_to_snk1_ps``
     - 898
     - 910
     - 36
     - 834
     - 1007
     - 350
   * - Detector current, ``idd_ua``
     - 382
     - 379
     - 16
     - 340
     - 445
     - 220

Both first edges miss the 3 mV budget by about a factor of two (5.80 and 6.32 mV). Over the 100
samples, 9 lower and 20 upper edges fall below 12 mV, and the smallest is 3.86 mV, little more
than half of the 5.4 mV peak-to-peak ripple locked at typical. With the drift of X and the
centring error on top, such a die can fire its first segment in lock, as the regulation bench's
samples do (the proportional path on for 11 to 48 ns while locked at typical). Both figures are
from the CI run on a clean clone of f5b189d. Every sample keeps its edges ordered, each second
edge beyond its first.

The lower and upper first edges correlate at -0.45, and the sigma of the whole window (the sum of
both edges) is 6.36 mV, against 8.6 mV if the edges moved independently. Taking the centre to
move both edges by the same amount in opposite directions, the centre inverter's trip point, with
the charge that the reset switch leaves on X, contributes about 4.1 mV to each edge, and each
detector about 4.1 mV (lower) and 4.8 mV (upper). So the centre and the detectors must both
improve. The likely cause is the kit's length mismatch on the 0.14 um sense devices of the centre
and the detectors, and on the second stages' 0.14 um NMOS (0.28 to 0.56 um2), rather than the
area term that the budget was worked from. The StrongARM's latch showed the same effect at
0.13 um. A sensitivity run, moving one device's threshold and length at a time, would confirm it
before longer sense devices are chosen, and the gate load on X must then be held to keep the
coupling ratio at 0.95.
