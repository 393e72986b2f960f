* The sequences benches' circuit: a start-up, then up to three load steps, each started from what
* the controller shows on its pins. A deck sets, for each step n, one of refresh_n (inside a
* refresh), before_n (one cycle before a refresh), settle_n (during the settle after a recovery)
* or after_n (150 ns into a lock), its load change delta_n in mA, steps, the number of steps, and
* the start-up load: start_ma, drawn by a resistor (resistive=1) or as a current. The run ends
* between end_least and end_most after the last step (in us), as soon as every command has been
* low for 150 ns. Steps of a deck share its start-up, which is most of a run's time.

.include $ROOT/benches/supplies.inc

* pins as 0 to 1
Block_high lock_high 0 V = min(max((v(lock) - 0.4*{vdd}) / (0.2*{vdd}), 0), 1)
Brefresh_high refresh_high 0 V = min(max((v(xdut.rst_x) - 0.4*{vdd}) / (0.2*{vdd}), 0), 1)
Bcommand_high command_high 0 V = min(max((max(max(v(xdut.src1), v(xdut.src2)), max(v(xdut.snk1), v(xdut.snk2)))
+ - 0.4*{vdd}) / (0.2*{vdd}), 0), 1)

* A resistive start-up load (50 ohm for 20 mA) hands over to the programmed current 20 ns into the
* first lock, where both draw the same within a few tenths of a mA. The resistor comes in over the
* first 5 ns, because with it in place the operating point does not converge at slow.
Bhandover handover 0 V = min(max((v(timer) - 0.02) / 0.01, 0), 1)
Bstart vreg 0 I = {resistive} * (1 - v(handover)) * min(time / 5n, 1) * v(vreg) * {start_ma} * 1m

* Step nodes rise at 0.6 V/ns once triggered and then hold themselves on. The load moves while a
* step node passes 0.05 to 0.65 V, a 1 ns edge.
Bstep1 0 s1 I = 0.6m * max(v(trigger1), min(max((v(s1) - 0.02) / 0.01, 0), 1)) * min(max((1.5 - v(s1)) / 0.1, 0), 1)
Cstep1 s1 0 1p
Rstep1 s1 0 1g
Bstep2 0 s2 I = 0.6m * max(v(trigger2), min(max((v(s2) - 0.02) / 0.01, 0), 1)) * min(max((1.5 - v(s2)) / 0.1, 0), 1)
Cstep2 s2 0 1p
Rstep2 s2 0 1g
Bstep3 0 s3 I = 0.6m * max(v(trigger3), min(max((v(s3) - 0.02) / 0.01, 0), 1)) * min(max((1.5 - v(s3)) / 0.1, 0), 1)
Cstep3 s3 0 1p
Rstep3 s3 0 1g

Bprogram iload_ma 0 V = {start_ma} * (1 - {resistive} * (1 - v(handover)))
+ + {delta1} * min(max((v(s1) - 0.05) / 0.6, 0), 1) + {delta2} * min(max((v(s2) - 0.05) / 0.6, 0), 1)
+ + {delta3} * min(max((v(s3) - 0.05) / 0.6, 0), 1)

* each step waits for the one before it to finish its edge
Bgate1 gate1 0 V = min(max((v(handover) - 0.9) / 0.1, 0), 1)
Bgate2 gate2 0 V = min(max((v(s1) - 0.65) / 0.1, 0), 1)
Bgate3 gate3 0 V = min(max((v(s2) - 0.65) / 0.1, 0), 1)
Bgate4 gate4 0 V = min(max((v(s3) - 0.65) / 0.1, 0), 1)

* Lock timers at 1 V/us, one a step, counting while lock is high and the step before has finished
* its edge, and cleared within a nanosecond when lock falls. The controller restarts its refresh
* count at every lock, so each timer gives the refresh count as well.
Blocked1 0 locked1 I = 1u * v(lock_high) - 10m * (1 - v(lock_high)) * v(locked1)
Clocked1 locked1 0 1p
Rlocked1 locked1 0 1g
Blocked2 0 locked2 I = 1u * v(lock_high) * v(gate2) - 10m * (1 - v(lock_high)) * v(locked2)
Clocked2 locked2 0 1p
Rlocked2 locked2 0 1g
Blocked3 0 locked3 I = 1u * v(lock_high) * v(gate3) - 10m * (1 - v(lock_high)) * v(locked3)
Clocked3 locked3 0 1p
Rlocked3 locked3 0 1g

* A refresh falls due 128 cycles after lock (512 ns), and rst_x then rises two clock edges after
* the first edge that sees cmp change. The bench watches cmp from 513 ns of lock, between the
* 128th edge and the 129th, and fires on the edge that sees the change, one cycle before rst_x.
* The controller's outputs, lock among them, come about 1.1 ns after the clock edge through
* d_cosim, so the fire flop switches 1 ns after its edge as well.
Barmed armed 0 V = {vdd} * min(1, {before1} * min(max((v(locked1) - 0.513) / 1m, 0), 1)
+ + {before2} * v(gate2) * min(max((v(locked2) - 0.513) / 1m, 0), 1)
+ + {before3} * v(gate3) * min(max((v(locked3) - 0.513) / 1m, 0), 1))
Bcmp_copy cmp_copy 0 V = v(xdut.cmp)
Awatch [clk cmp_copy armed] [watch_clk watch_cmp watch_armed] watch_in
.model watch_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=20p fall_delay=20p
Acmp_last watch_cmp watch_clk NULL NULL watch_cmp_last NULL watch_flop
Achange [watch_cmp watch_cmp_last] watch_change watch_xor
Ago [watch_change watch_armed] watch_go watch_and
Afire watch_go watch_clk NULL NULL watch_fire NULL watch_fire_flop
Afire_out [watch_fire] [fire] watch_out
.model watch_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model watch_fire_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1n fall_delay=1n
.model watch_xor d_xor rise_delay=5p fall_delay=5p
.model watch_and d_and rise_delay=5p fall_delay=5p
.model watch_out dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p

* The settle after a recovery is the first cycle, with lock low, in which the fine code moves by
* three steps or more: recover moves only the coarse code, and lock moves fine by one.
Bfine fine_code 0 V = (
+ v(xdut.fine0) + v(xdut.fine1) + v(xdut.fine2) + v(xdut.fine3) + v(xdut.fine4) + v(xdut.fine5) + v(xdut.fine6) + v(xdut.fine7)
+ + v(xdut.fine8) + v(xdut.fine9) + v(xdut.fine10) + v(xdut.fine11) + v(xdut.fine12) + v(xdut.fine13) + v(xdut.fine14) + v(xdut.fine15)
+ + v(xdut.fine16) + v(xdut.fine17) + v(xdut.fine18) + v(xdut.fine19) + v(xdut.fine20) + v(xdut.fine21) + v(xdut.fine22) + v(xdut.fine23)
+ + v(xdut.fine24) + v(xdut.fine25) + v(xdut.fine26) + v(xdut.fine27) + v(xdut.fine28) + v(xdut.fine29) + v(xdut.fine30) + v(xdut.fine31)
+ + v(xdut.fine32) + v(xdut.fine33) + v(xdut.fine34) + v(xdut.fine35) + v(xdut.fine36) + v(xdut.fine37) + v(xdut.fine38) + v(xdut.fine39)
+ + v(xdut.fine40) + v(xdut.fine41) + v(xdut.fine42) + v(xdut.fine43) + v(xdut.fine44) + v(xdut.fine45) + v(xdut.fine46) + v(xdut.fine47)
+ + v(xdut.fine48) + v(xdut.fine49) + v(xdut.fine50) + v(xdut.fine51) + v(xdut.fine52) + v(xdut.fine53) + v(xdut.fine54) + v(xdut.fine55)
+ + v(xdut.fine56) + v(xdut.fine57) + v(xdut.fine58) + v(xdut.fine59) + v(xdut.fine60) + v(xdut.fine61) + v(xdut.fine62) + v(xdut.fine63)
+ ) / {vdd}
Rfine fine_code fine_lagged 1k
Cfine fine_lagged 0 1p
Bsettling settling 0 V = (1 - v(lock_high)) * min(max((abs(v(fine_code) - v(fine_lagged)) - 2.5) / 0.5, 0), 1)


Btrigger1 trigger1 0 V = v(gate1) * ({refresh1} * min(max((v(locked1) - 0.1) / 1m, 0), 1) * v(refresh_high)
+ + {before1} * v(fire) + {settle1} * v(settling) + {after1} * min(max((v(locked1) - 0.15) / 1m, 0), 1))
Btrigger2 trigger2 0 V = v(gate2) * ({refresh2} * min(max((v(locked2) - 0.1) / 1m, 0), 1) * v(refresh_high)
+ + {before2} * v(fire) + {settle2} * v(settling) + {after2} * min(max((v(locked2) - 0.15) / 1m, 0), 1))
Btrigger3 trigger3 0 V = v(gate3) * ({refresh3} * min(max((v(locked3) - 0.1) / 1m, 0), 1) * v(refresh_high)
+ + {before3} * v(fire) + {settle3} * v(settling) + {after3} * min(max((v(locked3) - 0.15) / 1m, 0), 1))

* End of the run, or 1.5 us without a step once the load has been handed over: a step inside a
* refresh can take 0.5 us to lock again, and the next one then waits 0.51 us for its refresh.
* A comparison inside a B-source's braces reads 0, so the last step is picked in .param lines.
.param last1={steps == 1} last2={steps == 2} last3={steps == 3}
Blast last 0 V = v(gate2) * {last1} + v(gate3) * {last2} + v(gate4) * {last3}
Blast_after 0 last_after I = 1u * v(last)
Clast_after last_after 0 1p
Rlast_after last_after 0 1g
Blast_quiet 0 last_quiet I = 1u * v(last) * (1 - v(command_high)) - 10m * v(command_high) * v(last_quiet)
Clast_quiet last_quiet 0 1p
Rlast_quiet last_quiet 0 1g
Bidle 0 idle I = 1u * v(handover)
+ - 10m * min(1, max(max(v(s1) - 0.02, 0) * (1.4 - v(s1)), 0) + max(max(v(s2) - 0.02, 0) * (1.4 - v(s2)), 0)
+ + max(max(v(s3) - 0.02, 0) * (1.4 - v(s3)), 0)) * v(idle)
Cidle idle 0 1p
Ridle idle 0 1g
Bdone done 0 V = max(max(min(max((v(last_after) - {end_least}) / 1m, 0), 1) * min(max((v(last_quiet) - 0.15) / 1m, 0), 1),
+ min(max((v(last_after) - {end_most}) / 1m, 0), 1)), min(max((v(idle) - 1.5) / 1m, 0), 1))
