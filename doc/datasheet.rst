Coprail datasheet
=================

Coprail is an output-capacitorless digital LDO hard macro for SG13G2 core domains. It takes a
1.14 to 1.26 V supply to a 1.0 V rail for a domain of 1 to 20 mA whose only capacitance is its own
200 pF. Two loops share the rail. A clockless proportional path couples VREG through a 2 pF MIM onto
the node X, where an LTTC comparator gives the direction and a lock-range detector of skewed,
starved inverters gives a dead band of about 19 mV each way. Outside the band it switches PMOS
source segments (S1, S2) or NMOS sink segments (snk1, snk2) within about a nanosecond. A 250 MHz
integral loop, a StrongARM comparator against VREF driving 48 coarse and 64 fine PMOS units
through the controller, then takes the load current over, and the proportional path goes idle.

Block diagram
-------------

::

                 vdd
        +---------+---------------------------+---------------+
        |         |                           |               |
   coarse[47:0]  fine[63:0], fine_p      S1, S2 (src)         |
   PMOS array    PMOS array              in coarse array      |
        |         |                           |               |
        +---------+------------+--------------+---------------+---- vreg ---- domain (200 pF + load)
                               |                              |
                        NMOS sink snk1, snk2            MIM 2 pF
                               |                              |
                              vss                             X
                                                              |
                               +------------------------------+
                               |                              |
                      LTTC comparator (ud, bias,      lock-range detector
                      reset switch, release latch)    (edges, tune_lo, tune_hi)
                               |                              |
                               +--------- src1 src2 snk1 snk2, in_range
                                                              |
   vref, vreg --> StrongARM --> cmp --> controller (soft start, search, settle,
                                        lock PI, recover, X reset, arm)
                                        --> coarse, fine, fine_p, rst_x, arm, lock, and the
                                            holds of the second segments

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V supply and ground
   * - vreg
     - output
     - regulated 1.0 V rail
   * - vref
     - input
     - 1.0 V reference, high impedance (StrongARM gate and its kickback capacitor)
   * - clk
     - input
     - 250 MHz clock of the integral loop
   * - en
     - input
     - enable, synchronised inside; low holds every unit off and X in reset
   * - rst_n
     - input
     - asynchronous reset of the controller, active low
   * - tune_lo[2:0], tune_hi[2:0]
     - input
     - static window tuning; 100 on both is the default and the code the regulator was run at
   * - lock
     - output
     - high while the integral loop is locked

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.14
     - 1.20
     - 1.26
     - V
   * - Reference vref
     -
     - 1.00
     -
     - V
   * - Load current
     - 1
     -
     - 20
     - mA
   * - Load step edge
     - 1
     -
     -
     - ns
   * - Domain capacitance on vreg
     -
     - 200
     -
     - pF
   * - Junction temperature
     - -20
     - 27
     - 100
     - C
   * - Clock
     -
     - 250
     -
     - MHz

The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, -20 C, passives wcs) and fast (ff,
1.26 V, 100 C, passives bcs), with vref at 1.0 V.

Electrical characteristics
--------------------------

The table below is generated from the run folders of the CI run that it names. The
whole-regulator rows run on the schematics, without wire estimates, because on the drawn blocks'
extracted netlists most whole-circuit decks found no operating point at slow (see Known limits).
Each drawn block's own rows run on its extracted netlist. Where some runs of a row gave no figure,
the other runs' figures are read from their logs and the status names the runs without one. The
model's row comes from the model bench, which feeds block simulations at the same corner into the
Python model.

.. include:: datasheet_figures.rst

Load steps and start-up
-----------------------

.. image:: datasheet_step.png

VREG around the 1 to 20 mA step and the step back, both with 1 ns edges, at the three corners
(regulator bench, in the run of the table above). The undershoot row takes the lowest VREG after
the up step and the overshoot row the highest after the down step. After the up step the source
segments switch on and off for 30 to 50 ns, so VREG also rises up to 30.0, 21.3 and 42.1 mV above
VREF at typical, slow and fast. After the down step the sink segments do the same for 20 to 30 ns
and VREG falls 20.3, 35.9 and 21.2 mV below VREF. The project's own rows hold these swings to 100
and 120 mV. The integral loop locks again only 319, 303 and 291 ns after the down step, and until
then S1 fires now and again and VREG wanders by up to 19.1 mV at typical and 24.3 mV at fast
between 100 and 200 ns after the step. No row bounds the time to lock again, and the recovery
row sees the wander only where it leaves the 20 mV band (at fast).

.. image:: datasheet_startup.png

Start-up from enable into 1 mA (regulator bench) and into a 50 ohm domain that draws 20 mA at
1.0 V (sequences_a bench). The spikes towards the right are the load steps that follow.

Start-up into constant currents of 4 to 20 mA was run at typical outside CI
(``make startup-loads``). Those loads keep cmp high longer than a resistive domain does, so the
ramp accelerates further, and start-up took 1077 to 1364 ns with peaks of 1.00 to 1.05 V
(doc/startup_loads.rst has the table and its run).

Window and tuning
-----------------

.. image:: datasheet_window.png

The window edges at VREG at the default code against the corner's temperature (the corners also
differ in process and supply). The tuning legs add current to the lower detectors while their bit
is low and to the upper ones while it is high, so a higher code widens both sides, and they move
the first edges alone. At the three corners code 000 puts the first edges at 12.6 to 18.6 mV and
code 111 at 18.6 to 26.9 mV, about 1 mV a step of the code (window bench, ``signoff sim
signoff/coprail.toml window --at tune_lo=0 --at tune_hi=0``, and 7 for code 111).

Integral and proportional units
-------------------------------

.. image:: datasheet_units.png

Unit and segment currents with VREG held at 1.0 V (units bench, at the corners where CI runs it).
A coarse unit is worth 24 fine units. S1 and snk1 are small on purpose: with the detector's delay
a larger first segment carried VREG across the whole window before it turned off.

Model against the transistors
-----------------------------

The model bench simulates the StrongARM, the detector's edges and delays, the units and a short
transistor run of the 1 to 20 mA step at each corner, feeds the block figures to the Python model
(``coprail/model.py``) and prints the model's undershoot beside the transistors'. Row
model_undershoot in the table above holds their difference to 15%. The short transistor run holds
the integral code at its 1 mA value, so its undershoot is that of the proportional path alone; the
regulator bench's figure includes the controller as well.

The drawn core
--------------

.. image:: layout_core.png

The coupling capacitor, LTTC comparator, lock-range detector, NMOS sink stage and StrongARM as
drawn (``make layout-plot``). The coarse and fine arrays are not drawn.

Controller states
-----------------

.. list-table::
   :header-rows: 1

   * - State
     - What it does
     - Leaves for
   * - OFF
     - every unit off, X held in reset
     - SOFT_START when en is seen high
   * - SOFT_START
     - raises the code one fine step every three cycles, the step doubling every 32 cycles after
       160 cycles with cmp still high, up to 16
     - SEARCH at the first cmp low (SETTLE if coarse is 0)
   * - SEARCH
     - lowers coarse one unit a cycle
     - SETTLE at cmp high or coarse 0
   * - SETTLE
     - halving fine tracker, by the proportional commands while they point one way, by cmp
       otherwise
     - LOCKED after four reversals at a step of one with the proportional path quiet; RECOVER on
       a second segment; a forced refresh with arm low after two cycles of a first segment alone
       against cmp
   * - LOCKED
     - PI loop: fine integral every second cycle, fine_p proportional; X released one cycle after
       a cmp change inside the window, then refreshed every 128 cycles for one cycle, skipped
       while a command is high
     - RECOVER on a second segment or a command that agrees with cmp; forced refresh as in SETTLE
   * - RECOVER
     - coarse tracker from 4 units (2 with only a first segment), doubling to 8 until the first
       reversal, then halving; 4 units a cycle while one second segment alone is on; the second
       segment opposite to the step held off for its first 6 cycles
     - SETTLE at a reversal with a step of one, or at the end of the coarse array

Dropping en from any state turns every unit off and returns to OFF; rst_n does the same at once.

Known limits
------------

Every open item stands in the pending list, which the table above repeats with its reasons. The
ones that matter to an integrator:

- The whole-circuit figures hold for the schematics only. With the five drawn blocks on their
  extracted netlists (CI script on a clean clone of f7245b7, stopped before its end) the regulator
  bench gave 91.4 and 101.4 mV of undershoot, 97.2 and 103.2 mV of overshoot, 9.7 and 19.8 mV of
  ripple and 276.7 and 91.6 ns of recovery at typical and slow, and stopped with "timestep too
  small" at fast, and the sequences decks found no operating point at slow.
- Recovery is 326.3 ns at fast against 60 ns (regulator bench in the run of the table above).
  The 45.5 ns at typical and 36.7 ns at slow of that run hold for the bench's up step, 195 cycles
  after the first lock, only. At typical the row fails for an up step 150 cycles after the first
  lock, after both steps.
- Ripple and stability fail at fast, where the loop does not settle into a quiet lock at 1 mA.
  Lock falls inside the bench's locked window there, so the run gives no figure.
- Regulation is 21.8 mV in one typical mismatch sample and 21.0 mV in one fast sample against
  20 mV, and three of the eight slow samples found no operating point, so they have no figure. The
  other 19 samples settle within 1.6 to 19.0 mV (regulation bench on the schematic in the run of
  the table above). The StrongARM's random offset sigma is about 5.9 mV over 8 samples against
  the plan's 3 mV. Trim of the window or the comparator is not provided.
- The first window edges' mismatch sigma is 6.24 mV (lower) and 7.35 mV (upper) against 3 mV over
  the 16 of 20 fixed-seed samples at typical that gave figures (``signoff sim
  benches/window_mismatch.toml window --corner typical --samples 20 -j 2``). In the other 4 the
  upper second edge came before the first.
