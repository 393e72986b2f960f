Coprail regulation: start-up at 1 mA, then 1, 10 and 20 mA settled in turn

* The whole-regulator runs take reltol 1e-3, half the work of the blocks' 1e-4; the pair of runs
* that shows what this moves is kept in the failure notes.
.options reltol=1e-3

.include $ROOT/cells/coprail_core.spice
.include $ROOT/benches/macro.inc
.model coprail_ctrl_model d_cosim simulation="$ROOT/build/cosim/coprail_cosim.so"

.param t_enable=20n lock_10=0.15 lock_20=0.3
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

* domain and load, as in the regulator bench
Cdomain vreg 0 200p
* the bench's timer runs at 1 V/us while lock is high; each load is held for 150 ns of lock
Btimer 0 timer I = 1u * min(max((v(lock) - 0.4*{vdd}) / (0.2*{vdd}), 0), 1)
Ctimer timer 0 1p
Rtimer timer 0 1g
Bprogram iload_ma 0 V = 1 + 9*min(max((v(timer) - {lock_10})/1m, 0), 1) + 10*min(max((v(timer) - {lock_20})/1m, 0), 1)
Vload_sense vreg load_node 0
Bload load_node 0 I = {1m} * v(iload_ma) * (1 - exp(-v(load_node)/0.05))

.control
set num_threads=1
save v(timer) v(vreg) v(vref) v(iload_ma) v(lock) v(xdut.src1) v(xdut.src2) v(xdut.snk1) v(xdut.snk2)
stop when v(timer) > 0.45
tran 0.1n 2.2u 0 0.2n
rusage all > cpu.txt

let vreg = v(vreg)
let vref = v(vref)
let iload_ma = v(iload_ma)
let lock = v(lock)
let src1 = v(xdut.src1)
let src2 = v(xdut.src2)
let snk1 = v(xdut.snk1)
let snk2 = v(xdut.snk2)
set wr_singlescale
set wr_vecnames
wrdata regulation.dat vreg vref iload_ma lock src1 src2 snk1 snk2
.endc
.end
