Coprail sequences C: 1 to 20 mA one cycle before a refresh, 20 to 1 mA in the settle after it

.param start_ma=1 resistive=0 steps=2 end_least=0.25 end_most=0.45
.param refresh1=0 before1=1 settle1=0 after1=0 delta1=19
.param refresh2=0 before2=0 settle2=1 after2=0 delta2=-19
.param refresh3=0 before3=0 settle3=0 after3=0 delta3=0
.include $ROOT/benches/sequences.inc

.control
set num_threads=1
* done is saved only for the stop, which needs a saved vector
save v(vreg) v(vref) v(en) v(lock) v(xdut.rst_x) v(xdut.src1) v(xdut.src2) v(xdut.snk1) v(xdut.snk2) v(s1) v(s2) v(done)

* Without TMAX ngspice caps the step at TSTEP. The clock edges and the load's 1 ns ramps
* force finer steps where they are needed.
stop when v(done) > 0.5
tran 0.1n 5u 0 0.2n
rusage all > cpu.txt

let vreg = v(vreg)
let vref = v(vref)
let en = v(en)
let lock = v(lock)
let rst_x = v(xdut.rst_x)
let src1 = v(xdut.src1)
let src2 = v(xdut.src2)
let snk1 = v(xdut.snk1)
let snk2 = v(xdut.snk2)
let step1 = v(s1)
let step2 = v(s2)
set wr_singlescale
set wr_vecnames
wrdata sequences.dat vreg vref en lock rst_x src1 src2 snk1 snk2 step1 step2
.endc
.end
