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

Every row of the specification's limits file, with its figure at each corner. The figures are from
the CI script (`.ci/run`) run on a clean clone of commit f8be9f9 with an empty HOME on 8 cores,
read from the run folders that `signoff run` left (each run's log and post log) and from its
verdicts: SIGNOFF OPEN for `signoff/coprail.toml`, exit 0, with SIGNOFF PASS for the LTTC, the
detector and the sink stage and SIGNOFF OPEN for the coupling capacitor and the StrongARM. The
whole-circuit rows are judged on the schematic with the estimated wire loads of
`cells/coprail_core.spice`, because the drawn detector is still too slow to be put back (below). The block rows of the drawn blocks' own configurations are judged on their extracted
netlists. "Pending" rows stand in `signoff/pending` with their reasons.

| Row | Limit | Typical | Slow | Fast | Status |
| --- | --- | --- | --- | --- | --- |
| function_typical (settled error) | 20 mV max | 1.8 |  |  | met |
| function (settled error) | 20 mV max | 1.8 | 0.9 | 1.4 | met |
| undershoot, 1 to 20 mA in 1 ns | 120 mV max | 101.6 | 113.7 | 97.6 | met |
| overshoot, 20 to 1 mA | 100 mV max | 94.6 | 88.6 | 97.5 | met |
| recovery, worse step | 60 ns max | 67.0 | 81.2 | 94.9 | pending |
| regulation, 8 samples a corner | 20 mV max | 0.6 to 10.4 | 1.3 to 7.8 | 2.6 to 59.9 | pending |
| ripple, locked at 1 mA | 12 mV max | 5.40 | 2.26 | 12.20 | pending |
| stability (proportional path on in lock) | 0 ns | 0 | 0 | 0 | met |
| startup_time | 1500 ns max | 839 | 735 | 841 | met |
| startup_peak | 1.08 V max | 1.067 | 1.044 | 1.064 | met |
| quiescent, 1 mA | 800 uA max | 430 |  |  | met |
| prop_source | 19 mA min |  | 20.2 |  | met |
| prop_sink | 19 mA min |  | 20.9 |  | met |
| lttc_reset | 100 ns max | 38.4 | 93.9 | 19.6 | met |
| undershoot_slow (stretch) | 90 mV max |  | 113.7 |  | missed (stretch) |
| efficiency at 20 mA (stretch) | 98% min | 97.9 |  |  | missed (stretch) |
| model_undershoot (model against transistors) | 15% max | 2.8% | 2.9% | 2.0% | met |
| logic_bench (failed checks) | 0 max | 23 |  |  | pending |
| logic_reset (unknown outputs) | 0 max | 0 |  |  | met |
| flow_route (violations) | 0 max | 0 |  |  | met |
| flow_setup (worse of slow and fast) | 0 ns min | -4.227 |  |  | pending |
| flow_hold (worse of slow and fast) | 0 ns min | 0.116 |  |  | met |
| flow_power (stretch) | | 8440 uW |  |  | printed |

![VREG and the load at typical](doc/regulator_typical.png)

VREG and the load current at typical, from the regulator run of that CI run (plotted by
`python3 -m coprail.plot`). The rail dips 102 mV on the 1 to 20 mA step and is back within 20 mV
in 44 ns. After the step back it takes 67 ns, because lock is taken with the code still about
0.5 mA short at 1 mA and S1 fires every 16 ns until the integral steps make it up.

The second review's sequences are rows of the project's own configuration, held to the
specification's limits, on the schematic. Each of five decks (`benches/sequences_a.sp` to `_e`)
starts up and places its steps from what the controller shows on its pins: inside a refresh from
the rise of rst_x, one cycle before a refresh from the refresh counter's cycle, in the settle from
the first cycle with lock low and the fine code moving.

| Row | Limit | Typical | Slow | Fast | Status |
| --- | --- | --- | --- | --- | --- |
| start-up into 50 ohm (20 mA) | 1500 ns max | 1363 | none | 1236 | pending |
| start-up peak into 50 ohm | 1.08 V max | 1.007 | none | 1.010 | pending |
| overshoot, 20 to 1 mA inside a refresh | 100 mV max | 95.6 | none | 104.1 | pending |
| undershoot, 1 to 20 mA inside a refresh | 120 mV max | 144.9 | 186.4 | 119.5 | pending |
| overshoot, 20 to 1 mA one cycle before a refresh | 100 mV max | 88.2 | 85.8 | 88.3 | met |
| undershoot, 1 to 20 mA one cycle before a refresh | 120 mV max | 96.0 | 114.3 | 102.3 | met |
| overshoot, 20 to 1 mA in the settle | 100 mV max | 95.6 | 88.7 | 94.4 | met |
| recovery, 20 to 1 mA in the settle | 60 ns max | none | 36.0 | 129.0 | pending |
| command on after 1 to 3 mA inside a refresh | 1000 ns max | 80.5 | none | 85.4 | pending |
| undershoot after 1 to 3 mA | 120 mV max | 36.6 | 38.6 | 38.8 | met |
| overshoot after 1 to 3 mA | 100 mV max | 33.2 | 22.1 | 59.4 | met |
| command on after 20 to 18 mA inside a refresh | 1000 ns max | 22.0 | none | 0.0 | pending |
| undershoot after 20 to 18 mA | 120 mV max | 0.0 | none | 0.0 | pending |
| overshoot after 20 to 18 mA | 100 mV max | 23.1 | none | 30.6 | pending |

"none" is a run without that figure: decks a and e stop at slow with "timestep too small" at 2.03
us, before their step, deck d's commands at slow were not quiet long enough before the end of the
run, and deck c's rail at typical settled only 24 ns before its end.

The drawn blocks, each in its own configuration of kind analog, pass DRC and LVS, and their rows run
on their extracted netlists (capacitance only). The planted layout fault (the coupling capacitor's
Vmim cut array drawn on the wrong layer) is caught by LVS.

| Block | Row | Limit | Typical | Slow | Fast | Verdict |
| --- | --- | --- | --- | --- | --- | --- |
| coupling_cap | X to VREG coupling ratio | 0.95 min | 0.858 | 0.852 | 0.866 | OPEN |
| lttc | lttc_reset | 100 ns max | 38.4 | 93.7 | 19.7 | PASS |
| lock_range | window edges from 19 mV | 5 mV max | 1.48 | 4.11 | 3.62 | PASS |
| sink_array | snk1 plus snk2 | 21 mA min | 29.9 | 21.0 | 37.7 | PASS |
| strongarm | decision at 1 mV | 2000 ps max | 1003 | 56902 (no decision) | 811 | OPEN |

On the extracted netlists the detector's path from X to 90% of the segment current takes 1167 ps to
S1 and 1362 ps to snk1 at typical against 853 and 898 ps on the schematic (window bench with the
drawn blocks' layout keys, `doc/layout.rst`). With the first drawing (1595 and 2294 ps) the
whole regulator at typical gave 284.9 mV of undershoot, so the layout keys stay out of
`signoff/coprail.toml` until the detector's wiring comes down further.

Block figures that the plan bounds, held by `[[goal]]` entries (schematic):

| Figure | Bound | Typical | Slow | Fast |
| --- | --- | --- | --- | --- |
| X to 90% of S1's current | 350 ps typical, 500 ps slow | 853 | 995 | 725 |
| X to 90% of snk1's current | 350 ps typical, 500 ps slow | 898 | 1173 | 703 |
| lower window edge at VREG | 14 to 24 mV | 19.9 | 17.5 | 23.0 |
| upper window edge at VREG | 14 to 24 mV | 16.9 | 14.1 | 21.4 |
| StrongARM decision at 1 mV | | 624 ps | 814 ps | 523 ps |
| StrongARM offset sigma, 8 samples | 3 mV max | 5.91 | | |
| 48 coarse units at ss, 1.14 V, 100 C | 26 mA min | | 28.1 | |
| fine unit | 0.1 mA max at fast | | 0.028 | 0.073 |
| coarse unit spread, fast to slow-hot | 4.4 max | | | 2.91 |

In that CI run the regulator bench took 807, 809 and 753 s of CPU at typical, slow and fast, a regulation
sample 377 to 635 s, and the sequences decks 414 to 771 s, about 4 to 5 minutes a simulated
microsecond against the plan's 2. The proportional path is the main open problem: its detector takes
about 0.9 ns from X to segment current against the plan's 0.35 ns, so after a step the second
segments carry VREG past the opposite edge. The controller now holds the opposite second segment
off for the first cycles of a recovery and moves the code 4 units a cycle while one second segment
is on, which gives every regulation sample a figure and brought the recovery from 242 to 81 ns at
slow, but the recovery still misses 60 ns at every corner. `doc/failures.rst` has the attempts.

Runs outside CI, each by a make target and recorded in `doc/`: the block benches at the crossings
and the window at the end tuning codes (`make crossings`, `doc/crossings.rst`; the lowest usable
code is 011 on both pins, and 000 leaves the regulator without its proportional path), 100
mismatch samples of the window edges (`make window-mismatch`, `doc/window_mismatch.rst`: 5.80 and
6.32 mV of edge sigma against 3 mV), the regulator at the end tuning codes (`make tuning-codes`) and
start-ups into constant loads of 4 to 20 mA (`make startup-loads`, `doc/startup_loads.rst`). Those
runs were made with the cells and controller named in each document.

## Controller, flow, model and datasheet

The controller has its own testbench (`rtl/tb/`, `make logic`, `doc/logic_bench.rst`): Verilator
runs it around a behavioural regulator stepped every 50 ps, with each corner's figures typed in,
and counts failed checks over 45 cases; Icarus runs a reset test that checks all 118 output bits
for x or z. The bench finds real misses in the controller (recover that never ends while the second
segments take turns, 39 and 49 cycles from a proportional edge to lock at slow against 13, a 22 mV
window offset that is never caught, among others), so logic_bench stays pending. The planted
fault there (the refresh no longer skipped while a command is high) adds two failed checks, but
signoff cannot count it as caught while the row fails without it.

The controller also goes through the kit's stock OpenROAD flow (`flow/`, `make flow`,
`doc/flow.rst`) at 250 MHz with the slow and fast Liberty corners and a 5% derate. It routes with
no violation and meets hold, but misses setup by 4.2 ns at slow: cmp and the code arithmetic feed
the thermometer registers in one cycle. The flow takes about 7 minutes of wall time and 12 CPU
minutes.

The Python model (`coprail/model.py`) takes the droop of the load edge until each segment answers,
the handover to the integral loop, the locked PI loop and the comparator's offset. Its bench
(`coprail/model_bench.py`) simulates the StrongARM, the detector, the units and a short
transistor step at each corner and compares the model's undershoot with the transistors'.

The datasheet is `doc/datasheet.rst`. Its electrical table and plots are generated by
`tools/datasheet.py` from the run folders of a CI run (`make datasheet RUN="..."`, after `make
check` and `make window-codes`).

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
blocks, then `signoff/coprail.toml`), after printing `signoff/pending`. The last run, on a clean clone of f8be9f9 on 8 cores with an empty HOME, ended SIGNOFF OPEN and exited 0; `make check` took 2436 s (41 minutes), against the plan's aim of 30 minutes, almost all of it in the 24 regulation samples, the three regulator runs and the fifteen sequences runs.

Other targets: `make layout-plot` remakes `doc/layout_core.png` from the GDS; `make tables`
regenerates the gm/ID, inverter-delay and unit-current tables in `doc/tables/`; `make
refresh-step` reruns the regulator bench with the up step started inside a refresh of X; `make
crossings`, `make window-mismatch`, `make tuning-codes` and `make startup-loads` run the records
outside CI named above; `make cosim-trace` builds a controller model that prints its state changes
and what it sees in every cycle with a command or a reset of X, for debugging a whole-circuit run by
hand.
