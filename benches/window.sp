* Lock-range window, turn-on and turn-off of each proportional segment, default tune code 100

* LTTC and detector on their own supply, so idd_ua is theirs alone
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vss vss 0 0

* segment drivers on a second supply
Vsupa vsupa 0 {vdd}
Rsupa vsupa vdda 0.1

* VREG as the coupling capacitor sees it
* Reset at 1.0 V and slow ramps down and up through both segments. Then 47.5 mV in 1 ns down,
* back at 95 mV/ns, and the same up.
Vreg vreg 0 pwl(0 1.0 200n 1.0 360n 0.92 370n 0.92 400n 1.0
+ 420n 1.0 580n 1.08 590n 1.08 620n 1.0
+ 640n 1.0 641n 0.9525 650n 0.9525 650.5n 1.0
+ 670n 1.0 671n 1.0475 680n 1.0475 680.5n 1.0)

* each segment in its own array instance, its output held at 1.0 V by its own source
Vs1reg vreg_s1 0 1.0
Vs2reg vreg_s2 0 1.0
Vk1reg vreg_k1 0 1.0
Vk2reg vreg_k2 0 1.0

* controls with 50 ps edges; X is centred again (rst high, arm low) before the upward ramp and
* before the fast steps, so that each measurement starts from the reset level
Vrst rst 0 pwl(0 0 2n 0 2.05n {vdd} 150n {vdd} 150.05n 0
+ 402n 0 402.05n {vdd} 412n {vdd} 412.05n 0
+ 622n 0 622.05n {vdd} 632n {vdd} 632.05n 0)
Varm arm 0 pwl(0 0 120n 0 120.05n {vdd}
+ 401n {vdd} 401.05n 0 414n 0 414.05n {vdd}
+ 621n {vdd} 621.05n 0 634n 0 634.05n {vdd})

* tune codes, 4 (100) on each side by default
.param tune_lo=4 tune_hi=4
Vtl0 tl0 0 {vdd*(tune_lo - 2*floor(tune_lo/2))}
Vtl1 tl1 0 {vdd*(floor(tune_lo/2) - 2*floor(tune_lo/4))}
Vtl2 tl2 0 {vdd*floor(tune_lo/4)}
Vth0 th0 0 {vdd*(tune_hi - 2*floor(tune_hi/2))}
Vth1 th1 0 {vdd*(floor(tune_hi/2) - 2*floor(tune_hi/4))}
Vth2 th2 0 {vdd*floor(tune_hi/4)}
Voff off 0 0

Xcc vreg x coupling_cap
Xlttc x rst arm in_range ud pbias nbias vdd vss lttc
Xdet x ud arm vss vss tl0 tl1 tl2 th0 th1 th2 pbias nbias src1 src2 snk1 snk2 in_range vdd vss lock_range

* S1 and S2 with their drivers, thermometer bits off
Xs1 off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ src1 off vdda vreg_s1 0 coarse_array
Xs2 off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off src2 vdda vreg_s2 0 coarse_array
Xk1 snk1 off vreg_k1 vdda 0 sink_array
Xk2 off snk2 vreg_k2 vdda 0 sink_array

* Wire loads of the ports, estimated from the extraction of the drawn blocks: X's wiring in the
* coupling capacitor, the LTTC and the detector, and in_range along the detector. The command
* lines carry the core's estimate.
Cw_x x 0 27f
Cw_src1 src1 0 30f
Cw_src2 src2 0 30f
Cw_snk1 snk1 0 30f
Cw_snk2 snk2 0 30f
Cw_ud ud 0 5f
Cw_in_range in_range 0 33f

.control
set num_threads=1
save v(vsup) v(vreg) v(x) v(src1) v(src2) v(snk1) v(snk2) i(Vsup) i(Vs1reg) i(Vs2reg) i(Vk1reg) i(Vk2reg)
tran 50p 690n
meas tran vdd_q find v(vsup) at=1n
let half = vdd_q/2
let is1 = i(Vs1reg)
let is2 = i(Vs2reg)
let ik1 = -i(Vk1reg)
let ik2 = -i(Vk2reg)

* Every measure starts at -1: a measure that finds no event keeps that value, and the checks
* below fail.
let t_src1 = -1
let t_src2 = -1
let t_snk1 = -1
let t_snk2 = -1
let t_s1_x = -1
let t_s1_on = -1
let t_s2_x = -1
let t_s2_on = -1
let t_s2_xb = -1
let t_s2_off = -1
let t_s1_xb = -1
let t_s1_off = -1
let t_k1_x = -1
let t_k1_on = -1
let t_k2_x = -1
let t_k2_on = -1
let t_k2_xb = -1
let t_k2_off = -1
let t_k1_xb = -1
let t_k1_off = -1

* edges on the slow ramps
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
meas tran x_lo find v(x) at=t_src1
meas tran x_lo2 find v(x) at=t_src2
meas tran x_hi find v(x) at=t_snk1
meas tran x_hi2 find v(x) at=t_snk2
let edge_lo_mv = 1000*(1.0 - v_src1)
let edge2_lo_mv = 1000*(1.0 - v_src2)
let edge_hi_mv = 1000*(v_snk1 - 1.0)
let edge2_hi_mv = 1000*(v_snk2 - 1.0)
let edge2_lo_ratio = edge2_lo_mv/edge_lo_mv
let edge2_hi_ratio = edge2_hi_mv/edge_hi_mv

* each segment's full current at the end of its fast step
meas tran s1_on_a find is1 at=649.9n
meas tran s2_on_a find is2 at=649.9n
meas tran snk1_on_a find ik1 at=679.9n
meas tran snk2_on_a find ik2 at=679.9n
let ok_level = (s1_on_a gt 1m) & (s2_on_a gt 1m) & (snk1_on_a gt 1m) & (snk2_on_a gt 1m)
if ok_level = 0
  echo "error: a segment carried under 1 mA at the end of its fast step"
  quit 1
end
let s1_90 = 0.9*s1_on_a
let s2_90 = 0.9*s2_on_a
let k1_90 = 0.9*snk1_on_a
let k2_90 = 0.9*snk2_on_a
let s1_10 = 0.1*s1_on_a
let s2_10 = 0.1*s2_on_a
let k1_10 = 0.1*snk1_on_a
let k2_10 = 0.1*snk2_on_a

* turn-on: X through the slow-ramp edge to 90% of the segment's current
* turn-off: X back through that edge to 10% of it
meas tran t_s1_x when v(x)=x_lo fall=1 from=639n to=650n
meas tran t_s1_on when is1=s1_90 rise=1 from=639n to=650n
meas tran t_s2_x when v(x)=x_lo2 fall=1 from=639n to=650n
meas tran t_s2_on when is2=s2_90 rise=1 from=639n to=650n
meas tran t_s2_xb when v(x)=x_lo2 rise=1 from=649.9n to=670n
meas tran t_s2_off when is2=s2_10 fall=1 from=649.9n to=670n
meas tran t_s1_xb when v(x)=x_lo rise=1 from=649.9n to=670n
meas tran t_s1_off when is1=s1_10 fall=1 from=649.9n to=670n
meas tran t_k1_x when v(x)=x_hi rise=1 from=669n to=680n
meas tran t_k1_on when ik1=k1_90 rise=1 from=669n to=680n
meas tran t_k2_x when v(x)=x_hi2 rise=1 from=669n to=680n
meas tran t_k2_on when ik2=k2_90 rise=1 from=669n to=680n
meas tran t_k2_xb when v(x)=x_hi2 fall=1 from=679.9n to=690n
meas tran t_k2_off when ik2=k2_10 fall=1 from=679.9n to=690n
meas tran t_k1_xb when v(x)=x_hi fall=1 from=679.9n to=690n
meas tran t_k1_off when ik1=k1_10 fall=1 from=679.9n to=690n
let ok_src = (t_s1_x gt 639n) & (t_s1_on gt 639n) & (t_s2_x gt 639n) & (t_s2_on gt 639n)
let ok_src_back = (t_s2_xb gt 649.9n) & (t_s2_off gt 649.9n) & (t_s1_xb gt 649.9n) & (t_s1_off gt 649.9n)
let ok_snk = (t_k1_x gt 669n) & (t_k1_on gt 669n) & (t_k2_x gt 669n) & (t_k2_on gt 669n)
let ok_snk_back = (t_k2_xb gt 679.9n) & (t_k2_off gt 679.9n) & (t_k1_xb gt 679.9n) & (t_k1_off gt 679.9n)
if (ok_src & ok_src_back & ok_snk & ok_snk_back) = 0
  echo "error: a fast step found no edge crossing of X or no segment current level"
  quit 1
end
let s1_on_ps = 1e12*(t_s1_on - t_s1_x)
let s2_on_ps = 1e12*(t_s2_on - t_s2_x)
let snk1_on_ps = 1e12*(t_k1_on - t_k1_x)
let snk2_on_ps = 1e12*(t_k2_on - t_k2_x)
let s1_off_ps = 1e12*(t_s1_off - t_s1_xb)
let s2_off_ps = 1e12*(t_s2_off - t_s2_xb)
let snk1_off_ps = 1e12*(t_k1_off - t_k1_xb)
let snk2_off_ps = 1e12*(t_k2_off - t_k2_xb)
let x_to_s1_ps = s1_on_ps
let x_to_snk1_ps = snk1_on_ps

* LTTC and detector, settled and released
meas tran i_rel avg i(Vsup) from=170n to=199n
let idd_ua = -1e6*i_rel
let s1_ma = 1000*s1_on_a
let s2_ma = 1000*s2_on_a
let snk1_ma = 1000*snk1_on_a
let snk2_ma = 1000*snk2_on_a

print edge_lo_mv edge_hi_mv edge2_lo_mv edge2_hi_mv edge2_lo_ratio edge2_hi_ratio
print s1_on_ps s2_on_ps snk1_on_ps snk2_on_ps
print s1_off_ps s2_off_ps snk1_off_ps snk2_off_ps
print x_to_s1_ps x_to_snk1_ps idd_ua s1_ma s2_ma snk1_ma snk2_ma
.endc
.end
