* The regulator bench's circuit and run, shared by the plain deck and its refresh variant

.include $ROOT/benches/supplies.inc
.param lock_up=0.78 phase=0

* The up step comes after 780 ns of lock (64 cycles, then a locked window of 128 cycles with its
* refresh), and phase ns later, so that a sweep of phase moves both steps across the clock cycle.
* With in_refresh=1 it waits for the next rise of rst_x, so that the step starts inside a refresh. The step node rises at 0.6 V/ns and its 0.2 to 0.8 V span is the 1 ns edge; a second
* timer then puts the down step and the end 450 ns apart.
Bstep 0 step I = 0.6m * min(max((v(timer) - {lock_up + phase*1m})/1m, 0), 1)
+ * ({1 - in_refresh} + {in_refresh} * min(max((v(xdut.rst_x) - 0.4*{vdd}) / (0.2*{vdd}), 0), 1))
Cstep step 0 1p
Rstep step 0 1g
Bafter 0 after I = 1u * min(max((v(step) - 0.8) / 0.1, 0), 1)
Cafter after 0 1p
Rafter after 0 1g
Bprogram iload_ma 0 V = 1 + 19*min(max((v(step) - 0.2)/0.6, 0), 1) - 19*min(max((v(after) - 0.45)/1m, 0), 1)

.control
set num_threads=1
save v(timer) v(step) v(after) v(vreg) v(vref) v(iload_ma) v(en) v(lock) v(xdut.src1) v(xdut.src2) v(xdut.snk1) v(xdut.snk2) v(xdut.rst_x) i(vsupply) i(vload_sense)

* Without TMAX ngspice caps the step at TSTEP. The clock edges and the load's 1 ns ramps
* force finer steps where they are needed.
stop when v(after) > 0.9
tran 0.1n 4.5u 0 0.2n
rusage all > cpu.txt

let vreg = v(vreg)
let vref = v(vref)
let iload_ma = v(iload_ma)
let en = v(en)
let lock = v(lock)
let src1 = v(xdut.src1)
let src2 = v(xdut.src2)
let snk1 = v(xdut.snk1)
let snk2 = v(xdut.snk2)
let rst_x = v(xdut.rst_x)
let isupply = -i(vsupply)
let iload = i(vload_sense)
set wr_singlescale
set wr_vecnames
wrdata regulator.dat vreg vref iload_ma en lock src1 src2 snk1 snk2 rst_x isupply iload
.endc
