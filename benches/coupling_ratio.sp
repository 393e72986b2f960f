* Coupling ratio of X to VREG with the comparator and the detector as the load on X

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vss vss 0 0

* VREG through its source impedance: 1.0 V, then 5 mV down in 1 ns, inside the window
Vreg vreg_src 0 pwl(0 1.0 60n 1.0 61n 0.995)
Rreg vreg_src vreg 1

* rst high sets X at the centre trip point; its fall at 40 ns opens the switch
Vrst rst 0 pwl(0 0 2n 0 2.05n {vdd} 40n {vdd} 40.05n 0)
Varm arm 0 0

* default tune code 100
Vtl0 tl0 0 0
Vtl1 tl1 0 0
Vtl2 tl2 0 {vdd}
Vth0 th0 0 0
Vth1 th1 0 0
Vth2 th2 0 {vdd}

Xcc vreg x coupling_cap

* the next stages, as schematics
.include $ROOT/cells/lttc.spice
.include $ROOT/cells/lock_range.spice
Xlttc x rst arm in_range ud pbias nbias vdd vss lttc
Xdet x ud arm vss vss tl0 tl1 tl2 th0 th1 th2 pbias nbias src1 src2 snk1 snk2 in_range vdd vss lock_range

.control
set num_threads=1
save v(x) v(vreg)
tran 20p 66n
meas tran x_before find v(x) at=59n
meas tran x_after find v(x) at=64n
meas tran vreg_before find v(vreg) at=59n
meas tran vreg_after find v(vreg) at=64n
let coupling_ratio = (x_after - x_before) / (vreg_after - vreg_before)
print x_before coupling_ratio
.endc
.end
