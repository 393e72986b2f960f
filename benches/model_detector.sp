* Detector edges and the delay from X to each segment's current, VREG driven as in a 1 to 20 mA step

* LTTC and detector on their own supply
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vss vss 0 0

* segment drivers on a second supply
Vsupa vsupa 0 {vdd}
Rsupa vsupa vdda 0.1

* The fast excursions follow the open-loop droop of a 19 mA load ramp in 1 ns into the domain,
* a parabola to 47.5 mV and then 95 mV/ns, and stop at 150 mV, past both second edges.
.param step=19m edge=1n cdomain=200p depth=0.15
.param t_down=640n t_up=700n
Vslow slow 0 pwl(0 1.0 200n 1.0 360n 0.92 370n 0.92 400n 1.0
+ 420n 1.0 580n 1.08 590n 1.08 620n 1.0)
.func ramp(t) {min(max(t, 0), edge)}
.func droop(t) {min(step/cdomain * (ramp(t)*ramp(t)/(2*edge) + max(t - edge, 0)), depth)}
.func back(t) {min(max(t, 0)*depth/18n, depth)}
Bvreg vreg 0 V = v(slow) - droop(time - t_down) + back(time - t_down - 12n) + droop(time - t_up)

* each segment's output held at 1.0 V through its own source
Vs1reg vreg_s1 0 1.0
Vs2reg vreg_s2 0 1.0
Vk1reg vreg_k1 0 1.0
Vk2reg vreg_k2 0 1.0

* controls with 50 ps edges; rst rises from low so that the release latch starts clear
Vrst rst 0 pwl(0 0 2n 0 2.05n {vdd} 150n {vdd} 150.05n 0)
Varm arm 0 pwl(0 0 120n 0 120.05n {vdd})

* default tune code 100 on both sides
Vlow low 0 0
Vhigh high 0 {vdd}

Xcc vreg x coupling_cap
Xlttc x rst arm in_range ud pbias nbias vdd vss lttc
Xdet x ud arm vss vss low low high low low high pbias nbias src1 src2 snk1 snk2 in_range vdd vss lock_range

* S1 and S2 in separate copies of the array, so each segment's current is its own
Xsource1 low low low low low low low low low low low low
+ low low low low low low low low low low low low
+ low low low low low low low low low low low low
+ low low low low low low low low low low low low
+ src1 low vdda vreg_s1 0 coarse_array
Xsource2 low low low low low low low low low low low low
+ low low low low low low low low low low low low
+ low low low low low low low low low low low low
+ low low low low low low low low low low low low
+ low src2 vdda vreg_s2 0 coarse_array
Xsink1 snk1 low vreg_k1 vdda 0 sink_array
Xsink2 low snk2 vreg_k2 vdda 0 sink_array

* estimated wire loads of the core
Cw_x x 0 5f
Cw_src1 src1 0 30f
Cw_src2 src2 0 30f
Cw_snk1 snk1 0 30f
Cw_snk2 snk2 0 30f
Cw_ud ud 0 5f
Cw_in_range in_range 0 10f

.control
set num_threads=1
save v(vsup) v(vreg) v(x) v(src1) v(src2) v(snk1) v(snk2) i(Vs1reg) i(Vs2reg) i(Vk1reg) i(Vk2reg)
tran 50p 712n
meas tran vdd_q find v(vsup) at=1n
let half = vdd_q/2
let is1 = i(Vs1reg)
let is2 = i(Vs2reg)
let ik1 = -i(Vk1reg)
let ik2 = -i(Vk2reg)

* Every time starts at -1: a measure that finds no event keeps that value, and the checks fail.
let t_src1 = -1
let t_src2 = -1
let t_snk1 = -1
let t_snk2 = -1

* edges on the slow ramps, as seen at VREG
meas tran t_src1 when v(src1)=half rise=1 from=200n to=370n
meas tran t_src2 when v(src2)=half rise=1 from=200n to=370n
meas tran t_snk1 when v(snk1)=half rise=1 from=420n to=590n
meas tran t_snk2 when v(snk2)=half rise=1 from=420n to=590n
let ok_ramp = (t_src1 gt 200n) & (t_src2 gt t_src1) & (t_snk1 gt 420n) & (t_snk2 gt t_snk1)
if ok_ramp = 0
  echo "error: a command did not assert on the slow ramps"
  quit 1
end
meas tran v_src1 find v(vreg) at=t_src1
meas tran v_src2 find v(vreg) at=t_src2
meas tran v_snk1 find v(vreg) at=t_snk1
meas tran v_snk2 find v(vreg) at=t_snk2
meas tran x_s1 find v(x) at=t_src1
meas tran x_s2 find v(x) at=t_src2
meas tran x_k1 find v(x) at=t_snk1
meas tran x_k2 find v(x) at=t_snk2

* each segment's off leakage before the fast steps, and its current at the end of them
meas tran s1_off avg is1 from=630n to=639n
meas tran s2_off avg is2 from=630n to=639n
meas tran k1_off avg ik1 from=690n to=699n
meas tran k2_off avg ik2 from=690n to=699n
meas tran s1_on avg is1 from=648n to=650n
meas tran s2_on avg is2 from=648n to=650n
meas tran k1_on avg ik1 from=708n to=710n
meas tran k2_on avg ik2 from=708n to=710n
let s1_10 = s1_off + 0.1*(s1_on - s1_off)
let s1_90 = s1_off + 0.9*(s1_on - s1_off)
let s2_10 = s2_off + 0.1*(s2_on - s2_off)
let s2_90 = s2_off + 0.9*(s2_on - s2_off)
let k1_10 = k1_off + 0.1*(k1_on - k1_off)
let k1_90 = k1_off + 0.9*(k1_on - k1_off)
let k2_10 = k2_off + 0.1*(k2_on - k2_off)
let k2_90 = k2_off + 0.9*(k2_on - k2_off)

* fast steps: X through each slow-ramp edge, then 10% and 90% of that segment's current
let tx_s1 = -1
let tx_s2 = -1
let tx_k1 = -1
let tx_k2 = -1
let t10_s1 = -1
let t90_s1 = -1
let t10_s2 = -1
let t90_s2 = -1
let t10_k1 = -1
let t90_k1 = -1
let t10_k2 = -1
let t90_k2 = -1
meas tran tx_s1 when v(x)=x_s1 fall=1 from=639n to=650n
meas tran tx_s2 when v(x)=x_s2 fall=1 from=639n to=650n
meas tran tx_k1 when v(x)=x_k1 rise=1 from=699n to=710n
meas tran tx_k2 when v(x)=x_k2 rise=1 from=699n to=710n
meas tran t10_s1 when is1=s1_10 rise=1 from=639n to=650n
meas tran t90_s1 when is1=s1_90 rise=1 from=639n to=650n
meas tran t10_s2 when is2=s2_10 rise=1 from=639n to=650n
meas tran t90_s2 when is2=s2_90 rise=1 from=639n to=650n
meas tran t10_k1 when ik1=k1_10 rise=1 from=699n to=710n
meas tran t90_k1 when ik1=k1_90 rise=1 from=699n to=710n
meas tran t10_k2 when ik2=k2_10 rise=1 from=699n to=710n
meas tran t90_k2 when ik2=k2_90 rise=1 from=699n to=710n
let ok_source = (tx_s1 gt 639n) & (tx_s2 gt tx_s1) & (t10_s1 gt tx_s1) & (t90_s1 gt t10_s1) & (t10_s2 gt tx_s2) & (t90_s2 gt t10_s2)
let ok_sink = (tx_k1 gt 699n) & (tx_k2 gt tx_k1) & (t10_k1 gt tx_k1) & (t90_k1 gt t10_k1) & (t10_k2 gt tx_k2) & (t90_k2 gt t10_k2)
if (ok_source & ok_sink) = 0
  echo "error: a fast step found no edge or no segment current"
  quit 1
end

let edge_s1_mv = 1000*(1.0 - v_src1)
let edge_s2_mv = 1000*(1.0 - v_src2)
let edge_k1_mv = 1000*(v_snk1 - 1.0)
let edge_k2_mv = 1000*(v_snk2 - 1.0)
let s1_t10_ps = 1e12*(t10_s1 - tx_s1)
let s1_t90_ps = 1e12*(t90_s1 - tx_s1)
let s2_t10_ps = 1e12*(t10_s2 - tx_s2)
let s2_t90_ps = 1e12*(t90_s2 - tx_s2)
let k1_t10_ps = 1e12*(t10_k1 - tx_k1)
let k1_t90_ps = 1e12*(t90_k1 - tx_k1)
let k2_t10_ps = 1e12*(t10_k2 - tx_k2)
let k2_t90_ps = 1e12*(t90_k2 - tx_k2)
print edge_s1_mv edge_s2_mv edge_k1_mv edge_k2_mv
print s1_t10_ps s1_t90_ps s2_t10_ps s2_t90_ps k1_t10_ps k1_t90_ps k2_t10_ps k2_t90_ps
.endc
.end
