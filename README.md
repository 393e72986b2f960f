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
                                        --> coarse, fine, fine_p, rst_x, arm, lock
```

The blocks are hand-written SPICE on the kit's sg13_lv devices under `cells/`, one block a file. The
controller is `rtl/coprail_ctrl.sv`; whole-regulator runs load it through ngspice's d_cosim with
Verilator (`make cosim`). The plan behind the design and its review are summarised in
`doc/design_review.rst`, and every design failure met so far is in `doc/failures.rst`.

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
RESULTS_PLACEHOLDER

## Running it

The project needs the sign-off command `signoff`, installed on the design machines, together with
ngspice, Verilator, Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` judges every
row; only a run whose last line is SIGNOFF PASS is signed off. While rows or parts of the
specification are still open they are listed, with their reasons and best figures, in
`signoff/pending`, and a run whose only failures are listed there ends SIGNOFF OPEN.

On a fresh machine, two commands do all the set-up:

- `make regulator` builds the controller's model, runs the whole regulator at typical (start-up at
  1 mA, a locked window, the 1 to 20 mA step and the step back) and writes
  `build/regulator_typical.png`, VREG and the load against time.
- `make test` installs the Python packages and runs the tests of the measurement code.

CI runs `.ci/run`, which installs what the project uses and calls `make check`: the tests, then
`signoff run signoff/coprail.toml`, after printing `signoff/pending`. CI_TIME_PLACEHOLDER

Other targets: `make tables` regenerates the gm/ID, inverter-delay and unit-current tables in
`doc/tables/`; `make refresh-step` reruns the regulator bench with the up step started inside a
refresh of X; `make cosim-trace` builds a controller model that prints its state changes, for
debugging a whole-circuit run by hand.
