# Coprail

Coprail is an output-capacitorless digital LDO hard macro for the core domains of SG13G2 chips. It
takes a 1.14 to 1.26 V supply to a 1.0 V rail for loads of 1 to 20 mA, with only the domain's own
200 pF on the rail, from -20 to 100 C. Without an output capacitor a 19 mA step with a 1 ns edge
pulls the rail down at up to 95 mV/ns, faster than any clocked loop can answer. So the control is
split in two:

- A clockless proportional path watches VREG through a 2 pF MIM onto the node X. An inverter-threshold
  (LTTC) comparator gives the direction, a lock-range detector of skewed, current-starved inverters on
  X gives a dead band of about 19 mV each way, and outside it push-pull PMOS and NMOS power segments
  switch on within about a nanosecond.
- A 250 MHz integral loop (StrongARM comparator against VREF, 48 coarse and 64 fine PMOS units, and a
  SystemVerilog controller) takes the load current over and brings VREG back to VREF, where the
  proportional path goes idle again.

```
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
```

The blocks are hand-written SPICE on the kit's sg13_lv devices under `cells/`, one block a file. The
controller is `rtl/coprail_ctrl.sv`; whole-regulator runs load it through ngspice's d_cosim with
Verilator (`make cosim`). Five blocks are drawn with gdstk (`layout/`, `make layout`): the coupling
capacitor, the LTTC comparator, the lock-range detector, the NMOS sink stage and the StrongARM, each
signed off in its own configuration (`signoff/BLOCK.toml`) on its extracted netlist; the coarse and
fine arrays are not drawn yet. `doc/layout.rst` describes the drawing. The review of the plan and
the faults found since are in `doc/design_review.rst`, and every design failure met so far is in
`doc/failures.rst`.

![The drawn blocks](doc/layout_core.png)

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.14 to 1.26 V supply and ground |
| vreg | output | regulated 1.0 V rail |
| vref | input | 1.0 V reference |
| clk | input | 250 MHz clock |
| en | input | enable; low holds every unit off |
| rst_n | input | asynchronous reset of the controller |
| tune_lo[2:0], tune_hi[2:0] | input | static window tuning; the default is 100 on both sides |
| lock | output | high while the integral loop is locked |

## Results

Every row of the specification's limits file, with its figure at each corner. All figures are from
the schematic (no block is drawn yet), with the estimated wire loads of `cells/coprail_core.spice`.
They are from the CI script (`.ci/run`) run on a clean clone of commit f5b189d, read from the run
folders that `signoff run` left (each run's post log) and from its verdict, SIGNOFF OPEN. A
regulation sample that never held lock after a step, or ran out of its 25 minutes, has no figure.
"Pending" rows stand in `signoff/pending` with their reasons.

| Row | Limit | Typical | Slow | Fast | Status |
| --- | --- | --- | --- | --- | --- |
| function_typical (settled error) | 20 mV max | 7.8 | | | met |
| function (settled error) | 20 mV max | 7.8 | 0.9 | 1.9 | met |
| undershoot, 1 to 20 mA in 1 ns | 120 mV max | 107.2 | 113.8 | 105.5 | met |
| overshoot, 20 to 1 mA | 100 mV max | 94.5 | 88.7 | 93.9 | met |
| recovery, worse step | 60 ns max | not settled | 111.4 | 246.6 | pending |
| regulation, 8 samples a corner | 20 mV max | 2.0 to 4.9 (5 of 8) | 5.2 (1 of 8) | 1.4 to 8.3 (5 of 8) | pending |
| ripple, locked at 1 mA | 12 mV max | 5.40 | 2.26 | 13.61 | pending |
| stability (proportional path on in lock) | 0 ns | 0 | 0 | 0 | met |
| startup_time | 1500 ns max | 839 | 735 | 841 | met |
| startup_peak | 1.08 V max | 1.067 | 1.044 | 1.064 | met |
| quiescent, 1 mA | 800 uA max | 430 | | | met |
| prop_source | 19 mA min | | 20.2 | | met |
| prop_sink | 19 mA min | | 20.9 | | met |
| lttc_reset | 100 ns max | 38.4 | 93.9 | 19.6 | met |
| undershoot_slow (stretch) | 90 mV max | | 113.8 | | missed |
| efficiency at 20 mA (stretch) | 98% min | 97.9 | | | missed |
| model_undershoot | 15% max | | | | pending, not built |
| logic_bench, logic_reset | 0 | | | | pending, not built |
| flow_route, flow_setup, flow_hold, flow_power | | | | | pending, not built |

![VREG and the load at typical](doc/regulator_typical.png)

VREG and the load current at typical, from the regulator run of that CI run (plotted by
`python3 -m coprail.plot`). The start-up rings for about 300 ns before the first lock. After the 1
to 20 mA step the rail dips 107 mV and then chatters for about 100 ns while the source and sink
segments take turns and the coarse tracker takes the current over; after the step back it swings
by about 40 mV to the end of the run, so the recovery is not met.

Block figures that the plan bounds, held by `[[goal]]` entries:

| Figure | Bound | Typical | Slow | Fast |
| --- | --- | --- | --- | --- |
| X to 90% of S1's current | 350 ps typical, 500 ps slow | 853 | 994 | 725 |
| X to 90% of snk1's current | 350 ps typical, 500 ps slow | 898 | 1174 | 703 |
| lower window edge at VREG | 14 to 24 mV | 19.9 | 17.5 | 23.0 |
| upper window edge at VREG | 14 to 24 mV | 16.9 | 14.1 | 21.4 |
| StrongARM decision at 1 mV | | 624 ps | 814 ps | 523 ps |
| StrongARM offset sigma, 8 samples | 3 mV max | 5.91 | | |
| 48 coarse units at ss, 1.14 V, 100 C | 26 mA min | | 28.1 | |
| fine unit | 0.1 mA max at fast | 0.046 | 0.028 | 0.073 |
| coarse unit spread, fast to slow-hot | 4.4 max | | | 2.91 |

In that CI run the regulator bench took 954, 940 and 812 s of CPU at typical, slow and fast, and a
regulation sample 466 to 1422 s, about 4 to 6 minutes a simulated microsecond against the plan's 2;
three regulation samples (two at slow, one at fast) ran past their 25 minutes. The proportional
path is the main open problem: its detector takes about 0.9 ns from X to segment current against
the plan's 0.35 ns, so after a step the second segments carry VREG past the opposite edge and the
source and sink segments take turns, at worst oscillating on their own. `doc/failures.rst` has the
attempts so far.

## Running it

The project needs the sign-off command `signoff`, installed on the design machines, together with
ngspice, Verilator, Icarus Verilog, KLayout, Magic, netgen and the IHP SG13G2 kit under `PDK_ROOT`.
`signoff` judges every row; only a run whose last line is SIGNOFF PASS is signed off. While rows or
parts of the specification are still open they are listed, with their reasons and best figures, in
`signoff/pending`, and a run whose only failures are listed there ends SIGNOFF OPEN.

On a fresh machine, two commands do all the set-up:

- `make regulator` builds the controller's model, runs the whole regulator at typical (start-up at
  1 mA, a locked window, the 1 to 20 mA step and the step back) and writes
  `build/regulator_typical.png`, VREG and the load against time.
- `make test` installs the Python packages and runs the tests of the measurement code.

CI runs `.ci/run`, which installs what the project uses and calls `make check`: the tests, the
layout (`make layout`), then `signoff run` on each configuration in `signoff/` (the five drawn
blocks, then `signoff/coprail.toml`), after printing `signoff/pending`. {CI_TIME}

Other targets: `make layout-plot` remakes `doc/layout_core.png` from the GDS; `make tables`
regenerates the gm/ID, inverter-delay and unit-current tables in `doc/tables/`; `make
refresh-step` reruns the regulator bench with the up step started inside a refresh of X; `make
crossings`, `make window-mismatch`, `make tuning-codes` and `make startup-loads` run the records
outside CI named above; `make cosim-trace` builds a controller model that prints its state changes
and what it sees in every cycle with a command or a reset of X, for debugging a whole-circuit run by
hand.
