* Drawn lock-range detector: both window edges at VREG on slow ramps, default tune code 100

* LTTC and detector on their own supply, so idd_ua is theirs alone
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vss vss 0 0

* segment drivers on a second supply
Vsupa vsupa 0 {vdd}
Rsupa vsupa vdda 0.1

* VREG as the coupling capacitor sees it
* Reset at 1.0 V, then slow ramps down and up through both segments
Vreg vreg 0 pwl(0 1.0 200n 1.0 360n 0.92 370n 0.92 400n 1.0
+ 420n 1.0 580n 1.08 590n 1.08)

* segment outputs held at 1.0 V, each through its own source
Vsrcreg vreg_src 0 1.0
Vsnkreg vreg_snk 0 1.0

* controls with 50 ps edges; rst rises from low so that the release latch starts clear
Vrst rst 0 pwl(0 0 2n 0 2.05n {vdd} 150n {vdd} 150.05n 0)
Varm arm 0 pwl(0 0 120n 0 120.05n {vdd})

* tune code on both sides, 4 (100) unless code is given
.param code=4
Vtl0 tl0 0 {vdd*(code - 2*floor(code/2))}
Vtl1 tl1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtl2 tl2 0 {vdd*floor(code/4)}
Vth0 th0 0 {vdd*(code - 2*floor(code/2))}
Vth1 th1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vth2 th2 0 {vdd*floor(code/4)}
Voff off 0 0

* the coupling capacitor, comparator and segments, as schematics
.include $ROOT/cells/coupling_cap.spice
.include $ROOT/cells/lttc.spice
.include $ROOT/cells/coarse_array.spice
.include $ROOT/cells/sink_array.spice
Xcc vreg x coupling_cap
Xlttc x rst arm in_range ud pbias nbias vdd vss lttc
Xdet x ud arm vss vss tl0 tl1 tl2 th0 th1 th2 pbias nbias src1 src2 snk1 snk2 in_range vdd vss lock_range

* S1 and S2 with their drivers, thermometer bits off
Xsource off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ src1 src2 vdda vreg_src 0 coarse_array
Xsink snk1 snk2 vreg_snk vdda 0 sink_array

* estimated wires of the source commands along the coarse array
Cw_src1 src1 0 30f
Cw_src2 src2 0 30f

.control
set num_threads=1
save v(vsup) v(vreg) v(src1) v(snk1)
tran 50p 560n
meas tran vdd_q find v(vsup) at=1n
let half = vdd_q/2

* A measure that finds no event keeps its starting value, and the check below fails.
let t_src1 = -1
let t_snk1 = -1
meas tran t_src1 when v(src1)=half rise=1 from=200n to=370n
meas tran t_snk1 when v(snk1)=half rise=1 from=420n to=560n
let ok_ramp = (t_src1 gt 200n) & (t_snk1 gt 420n)
if ok_ramp = 0
  echo "error: a first segment did not assert on the slow ramps"
  quit 1
end
meas tran v_src1 find v(vreg) at=t_src1
meas tran v_snk1 find v(vreg) at=t_snk1
let edge_lo_mv = 1000*(1.0 - v_src1)
let edge_hi_mv = 1000*(v_snk1 - 1.0)

* both edges inside 14 to 24 mV: at most 5 mV from 19 mV
let edge_error_mv = abs(edge_lo_mv - 19)
if abs(edge_hi_mv - 19) gt edge_error_mv
  let edge_error_mv = abs(edge_hi_mv - 19)
end
print edge_lo_mv edge_hi_mv edge_error_mv
.endc
.end
