* The regulator bench's circuit and run, shared by the plain deck and its refresh variant

* The whole-regulator runs take reltol 1e-3, half the work of the blocks' 1e-4; the pair of runs
* that shows what this moves is kept in the failure notes.
.options reltol=1e-3

.include $ROOT/cells/coprail_core.spice
.include $ROOT/benches/macro.inc
.model coprail_ctrl_model d_cosim simulation="$ROOT/build/cosim/coprail_cosim.so"

.param t_enable=20n lock_up=0.78
.param tune_lo0=0 tune_lo1=0 tune_lo2=1 tune_hi0=0 tune_hi1=0 tune_hi2=1

* supply, reference and clock, each through its source impedance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.1
Vref_source vref_source 0 {vref}
Rref vref_source vref 500
Cref vref 0 1p
Vclock clk_source 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
Rclock clk_source clk 50
Vreset rst_source 0 PULSE(0 {vdd} 5n 100p 100p 1 2)
Rreset rst_source rst_n 1k
Venable en_source 0 PULSE(0 {vdd} {t_enable} 100p 100p 1 2)
Renable en_source en 1k

* static tuning code, the default 100 on both sides
Vtl0 tune_lo0 0 {tune_lo0*vdd}
Vtl1 tune_lo1 0 {tune_lo1*vdd}
Vtl2 tune_lo2 0 {tune_lo2*vdd}
Vth0 tune_hi0 0 {tune_hi0*vdd}
Vth1 tune_hi1 0 {tune_hi1*vdd}
Vth2 tune_hi2 0 {tune_hi2*vdd}

Xdut vdd 0 vreg vref clk en rst_n tune_lo0 tune_lo1 tune_lo2 tune_hi0 tune_hi1 tune_hi2 lock coprail_macro

* domain and load
* The load follows the programmed current above about 0.2 V and collapses towards 0 V,
* as a logic domain does, so the rail is never pulled below ground before start-up.
Cdomain vreg 0 200p
* The bench's timer runs at 1 V/us while lock is high, so that the up step lands at the same point
* after the first lock at every corner: after 780 ns of lock (64 cycles, then a locked window of 128
* cycles with its refresh). With in_refresh=1 it waits for the next rise of rst_x, so that the step
* starts inside a refresh. The step node rises at 0.6 V/ns and its 0.2 to 0.8 V span is the 1 ns
* edge; a second timer then puts the down step and the end 450 ns apart.
Btimer 0 timer I = 1u * min(max((v(lock) - 0.4*{vdd}) / (0.2*{vdd}), 0), 1)
Ctimer timer 0 1p
Rtimer timer 0 1g
Bstep 0 step I = 0.6m * min(max((v(timer) - {lock_up})/1m, 0), 1)
+ * ({1 - in_refresh} + {in_refresh} * min(max((v(xdut.rst_x) - 0.4*{vdd}) / (0.2*{vdd}), 0), 1))
Cstep step 0 1p
Rstep step 0 1g
Bafter 0 after I = 1u * min(max((v(step) - 0.8) / 0.1, 0), 1)
Cafter after 0 1p
Rafter after 0 1g
Bprogram iload_ma 0 V = 1 + 19*min(max((v(step) - 0.2)/0.6, 0), 1) - 19*min(max((v(after) - 0.45)/1m, 0), 1)
Vload_sense vreg load_node 0
Bload load_node 0 I = {1m} * v(iload_ma) * (1 - exp(-v(load_node)/0.05))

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
