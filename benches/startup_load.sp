Coprail start-up into a constant load current of load_ma

.include $ROOT/benches/supplies.inc

Bprogram iload_ma 0 V = {load_ma}

.control
set num_threads=1
save v(vreg) v(vref) v(en) v(timer)

* the run ends after 150 ns of lock
stop when v(timer) > 0.15
tran 0.1n 4u 0 0.2n
rusage all > cpu.txt

let vreg = v(vreg)
let vref = v(vref)
let en = v(en)
let timer = v(timer)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vreg vref en timer
.endc
.end
