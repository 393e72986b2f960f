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
of commit 0a86c36 with an empty HOME on 8 cores (`make check` 3504 s), read from its `values.csv`
and run logs. The whole-circuit rows run on the schematics, which no longer carry wire estimates;
on the extracted blocks most decks found no operating point at slow (`signoff/pending`,
`doc/failures.rst`). That run ended SIGNOFF OPEN: every row that failed or gave no figure stands in
`signoff/pending`. At fast lock falls inside the regulator bench's locked window, and two
sequences decks stopped with "timestep too small", so several rows have no figure there.

| Row | Limit | Typical | Slow | Fast | Status |
| --- | --- | --- | --- | --- | --- |
| function (settled error, mV) | 20 max | 1.0 | 0.9 | no figure | pending |
| undershoot, 1 to 20 mA in 1 ns (mV) | 120 max | 84.1 | 91.9 | no figure | pending |
| overshoot, 20 to 1 mA (mV) | 100 max | 75.7 | 71.0 | 79.6 | met |
| recovery, worse step (ns) | 60 max | 45.5 (a) | 36.7 (a) | 326.3 | pending |
| ripple, locked at 1 mA (mV) | 12 max | 5.1 | 2.0 | fails (b) | pending |
| startup_peak (V) | 1.08 max | 1.066 | 1.022 | 1.091 | pending |
| model_undershoot (%) | 15 max | 6.0 | 6.7 | 5.5 | met |
| highest VREG after the up step, own row (mV above VREF) | 100 max | 30.0 | 21.3 | 42.1 | met |
| lowest VREG after the down step, own row (mV below VREF) | 120 max | 20.3 | 35.9 | 21.2 | met |
| undershoot of a step inside a refresh, own row (mV) | 120 max | 84.1 | 84.5 | no figure | pending |
| overshoot of a step inside a refresh, own row (mV) | 100 max | 105.8 | 89.8 | 112.6 | pending |

(a) For the bench's up step, 195 cycles after the first lock, only. At typical the row fails for
an up step 150 cycles after the first lock (the same bench with lock_up 0.60), after the 1 to
20 mA step and after the step back.

(b) The loop does not settle into a quiet lock at 1 mA at fast. Lock falls inside the bench's
locked window there, so the run gives no figure.

The other rows and their figures are in that run's `build/signoff/coprail/spec/values.csv` and in
`signoff/pending`. The whole-circuit runs took 347 CPU minutes by their own figures (regulation
159, regulator 55, sequences 132), so CI would not finish within 120 minutes on 2 cores
(`simulation_budget` in `signoff/pending`).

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
blocks, then `signoff/coprail.toml`), after printing `signoff/pending`.

The runs outside CI, the drawn blocks, the block figures and the controller's own verification are
described in `doc/verification.rst`.
