Coprail regulation: start-up at 1 mA, then 1, 10 and 20 mA settled in turn

.include $ROOT/benches/supplies.inc
.param lock_10=0.15 lock_20=0.3

* Each load is held for 150 ns, timed from the first lock whatever lock does after it, so that
* a sample that loses lock still reaches every load and ends on time. The seen node latches the
* first rise of lock.
Bseen 0 seen I = 100u * min(max((v(lock) - 0.4*{vdd}) / (0.2*{vdd}), 0), 1) * max(1 - v(seen), 0)
Cseen seen 0 1p
Rseen seen 0 1g
Bsince 0 since I = 1u * min(max((v(seen) - 0.4) / 0.2, 0), 1)
Csince since 0 1p
Rsince since 0 1g
Bprogram iload_ma 0 V = 1 + 9*min(max((v(since) - {lock_10})/1m, 0), 1) + 10*min(max((v(since) - {lock_20})/1m, 0), 1)

.control
set num_threads=1
save v(since) v(vreg) v(vref) v(iload_ma) v(lock) v(xdut.src1) v(xdut.src2) v(xdut.snk1) v(xdut.snk2)
stop when v(since) > 0.45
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
