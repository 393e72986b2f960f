# Coprail

Coprail is an output-capacitorless digital LDO hard macro for the core domains of SG13G2 chips. It
takes a 1.14 to 1.26 V supply to a 1.0 V rail for loads of 1 to 20 mA, with only the domain's own
200 pF on the rail, from -20 to 100 C. Without an output capacitor a 19 mA step with a 1 ns edge
pulls the rail down at up to 95 mV/ns, faster than any clocked loop can answer. So the control is
split in two:

- A clockless proportional path watches VREG through a 2 pF MIM onto the node X. An inverter-threshold
  (LTTC) comparator gives the direction, a lock-range detector of skewed, current-starved inverters on
  X gives a dead band of about 19 mV each way, and outside it push-pull PMOS and NMOS power segments
  switch on within about a nanosecond. Each segment's on-level comes from a replica loop, so its
  current stays within 1.3 of its slow value at every corner and the segments relay the load back
  without driving the rail past the opposite edge (`doc/relay.rst`).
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
                      strong and weak reset switch)   (edges, tune_lo, tune_hi)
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
Verilator (`make cosim`). Five blocks are drawn with gdstk (`layout/`, `make layout`), each with
its own configuration (`signoff/BLOCK.toml`); the whole-circuit benches still simulate the
schematics (`doc/verification.rst`). The review of
the plan and the faults found since are in `doc/design_review.rst`, and every design failure met
so far is in `doc/failures.rst`.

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

Every row of the specification at each corner, from the CI script (`.ci/run`) run on a clean clone
of commit 00f0c3c with an empty HOME on 8 cores, read from its `values.csv` and verdicts. The
whole-circuit rows run on the schematic with the first drawing's extracted loads as estimates (the
drawn LTTC, detector and sink stage are the previous circuits until their redraw). That run ended
SIGNOFF FAIL, because three rows had no pending line (model_undershoot, and two sequences figures
not printed at typical); those lines were added after it and the run was not repeated. "Pending"
rows stand in `signoff/pending` with their reasons.

| Row | Limit | Typical | Slow | Fast | Status |
| --- | --- | --- | --- | --- | --- |
| function (settled error, mV) | 20 max | 1.0 | 0.9 | 2.2 | met |
| undershoot, 1 to 20 mA in 1 ns (mV) | 120 max | 93.0 | 102.2 | 78.0 | met |
| overshoot, 20 to 1 mA (mV) | 100 max | 87.1 | 81.2 | 94.0 | met |
| recovery, worse step (ns) | 60 max | 81.4 | 31.0 | 174.8 | pending |
| regulation, 8 samples a corner | 20 mV max | | | | pending (no figure in that run) |
| ripple, locked at 1 mA (mV) | 12 max | 5.0 | 2.0 | 11.3 | met |
| stability (ns of proportional path in lock) | 0 | 0 | 0 | 0 | met |
| startup_time (ns) | 1500 max | 847 | 679 | 822 | met |
| startup_peak (V) | 1.08 max | 1.066 | 1.022 | 1.091 | pending |
| quiescent, 1 mA (uA) | 800 max | 759 | | | met |
| prop_source / prop_sink (mA) | 19 min | | 21.6 / 21.5 | | met |
| lttc_reset (ns) | 100 max | 34.7 | 84.3 | 19.3 | met |
| model_undershoot (%) | 15 max | 25.5 | 5.6 | 45.8 | pending |
| logic_bench (failed checks) | 0 max | 23 | | | pending |
| logic_reset (unknown outputs) | 0 max | 0 | | | met |
| flow_route / flow_hold | 0 / 0 ns min | 0 / 0.116 | | | met |
| flow_setup (ns) | 0 min | -4.227 | | | pending |
| efficiency at 20 mA, stretch (%) | 98 min | 96.3 | | | missed (stretch) |
| highest VREG after the up step, own row (mV above VREF) | 100 max | 39.7 | 21.1 | 57.0 | met |
| lowest VREG after the down step, own row (mV below VREF) | 120 max | 21.5 | 41.3 | 15.6 | met |
| undershoot of a step inside a refresh, own row (mV) | 120 max | 126.7 | 112.1 | 235.8 | pending |

![VREG and the load at typical](doc/regulator_typical.png)

## Running it

The project needs the sign-off command `signoff`, installed on the design machines, together with
ngspice, Verilator, Icarus Verilog, KLayout, Magic, netgen and the IHP SG13G2 kit under `PDK_ROOT`.
`signoff` judges every row; only a run whose last line is SIGNOFF PASS is signed off. While rows or
parts of the specification are still open they are listed, with their reasons and best figures, in
`signoff/pending`, and a run whose only failures are listed there ends SIGNOFF OPEN.

On a fresh machine, two commands do all the set-up:

- `make regulator` builds the controller's model, runs the whole regulator at typical (start-up at
  1 mA, a locked window, the 1 to 20 mA step and the step back) and writes
  `build/regulator_typical.png`, VREG and the load against time, whatever the rows say; it then
  exits with the simulation's verdict.
- `make test` installs the Python packages and runs the tests of the measurement code.

CI runs `.ci/run`, which installs what the project uses and calls `make check`: the tests, the
layout (`make layout`), then `signoff run` on each configuration in `signoff/` (the five drawn
blocks, then `signoff/coprail.toml`), after printing `signoff/pending`. That run took 52 minutes of wall time (22:46 to 23:38 on 8 cores), against the plan's aim of 30; its CPU time was not summed.

The runs outside CI, the drawn blocks, the block figures and the controller's own verification are
described in `doc/verification.rst`.
