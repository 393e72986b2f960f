Start-up into constant load currents
====================================

From enable, the controller ramps its code by one fine step every three cycles, so that at a light
load the code exceeds the load by little when VREG first passes VREF. If cmp is still high after
160 cycles, the light-load crossing time, the increment doubles every 32 cycles up to 16 fine
steps, so that a heavy load is still reached within the specification's 1.5 us. The start-up rows
are held at 1 mA (the regulator bench) and at 20 mA into a 50 ohm domain (the sequences_a bench),
because a logic domain's current follows its supply while the rail ramps.

A constant current does not follow the rail, so it keeps cmp high for longer and lets the ramp
accelerate further before the first crossing. These start-ups are not rows. They are run outside
CI, with the load held at a constant current from before enable (it collapses only below about
0.2 V, as the benches' load does), and recorded here.

Each run ends after 150 ns of lock. The start-up time is from enable to the point where VREG
enters 1.0 V +- 20 mV and stays there to the end of the run, and the peak is the highest VREG in
the run.

Results
-------

From ``make startup-loads`` (``signoff sim benches/startup_loads.toml startup_load --corner
typical --at load_ma=4,8,12,16,20 -j 2``) on commit 2a9391c, schematic with the estimated wire
loads. Only the typical corner was run.

.. list-table::
   :header-rows: 1

   * - Load (mA)
     - Start-up (ns)
     - Peak (V)
     - CPU (s)
   * - 4
     - 1077
     - 1.050
     - 318
   * - 8
     - 1195
     - 1.029
     - 346
   * - 12
     - 1239
     - 1.013
     - 381
   * - 16
     - 1303
     - 1.011
     - 393
   * - 20
     - 1364
     - 1.008
     - 523

For comparison, at typical the regulator bench of the last CI run gave 839 ns and 1.067 V at 1
mA, and sequences_a on commit 2a9391c gave 1363 ns and 1.007 V into 50 ohm. The peak is highest
at the lightest load, and every peak at typical is below the 1.08 V limit.

To run other loads or corners, set ``STARTUP_LOADS`` (a comma list in mA) and ``STARTUP_CORNER``
on the make command line.
