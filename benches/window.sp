* Lock-range window as seen at VREG, default tune code 100 on both sides

* supply through a real source impedance
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vss vss 0 0

* VREG: reset at 1.0 V, slow ramp down and up through both segments, then a fast 50 mV drop
Vreg vreg 0 pwl(0 1.0 200n 1.0 260n 0.94 380n 1.06 440n 1.0 520n 1.0 521n 0.95 600n 0.95)

* controls with 50 ps edges; rst rises from low so that the release latch starts clear
Vrst rst 0 pwl(0 0 2n 0 2.05n {vdd} 150n {vdd} 150.05n 0)
Varm arm 0 pwl(0 0 120n 0 120.05n {vdd})

* default tune code 100
Vtl0 tl0 0 0
Vtl1 tl1 0 0
Vtl2 tl2 0 {vdd}
Vth0 th0 0 0
Vth1 th1 0 0
Vth2 th2 0 {vdd}

Xcc vreg x coupling_cap
Xlttc x rst arm in_range ud pbias nbias vdd vss lttc
Xdet x ud arm tl0 tl1 tl2 th0 th1 th2 pbias nbias src1 src2 snk1 snk2 in_range vdd vss lock_range

* next stage of each command: a unit driver input and its wire
XLs1n ls1 src1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XLs1p ls1 src1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Cs1 src1 0 5f
XLs2n ls2 src2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XLs2p ls2 src2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Cs2 src2 0 5f
XLk1n lk1 snk1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XLk1p lk1 snk1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Ck1 snk1 0 5f
XLk2n lk2 snk2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XLk2p lk2 snk2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Ck2 snk2 0 5f
Cir in_range 0 5f
Cud ud 0 5f

.control
set num_threads=1
save v(vsup) v(vreg) v(x) v(src1) v(src2) v(snk1) v(snk2) v(in_range) v(ud) i(Vsup)
tran 20p 600n
meas tran vdd_q find v(vsup) at=1n
let half = vdd_q/2

* assertions on the slow ramp
meas tran t_src1 when v(src1)=half rise=1
meas tran t_src2 when v(src2)=half rise=1
meas tran t_snk1 when v(snk1)=half rise=1
meas tran t_snk2 when v(snk2)=half rise=1
meas tran v_src1 find v(vreg) at=t_src1
meas tran v_src2 find v(vreg) at=t_src2
meas tran v_snk1 find v(vreg) at=t_snk1
meas tran v_snk2 find v(vreg) at=t_snk2
meas tran x_src1 find v(x) at=t_src1
meas tran x_rest find v(x) at=199n
let edge_lo_mv = 1000*(1.0 - v_src1)
let edge2_lo_mv = 1000*(1.0 - v_src2)
let edge_hi_mv = 1000*(v_snk1 - 1.0)
let edge2_hi_mv = 1000*(v_snk2 - 1.0)
let x_lo_mv = 1000*(x_rest - x_src1)

* fast drop: X through the slow-ramp edge to src1 at half swing
meas tran t_xfast when v(x)=x_src1 fall=1 from=515n
meas tran t_sfast when v(src1)=half rise=1 from=515n
let x_to_src1_ps = 1e12*(t_sfast - t_xfast)

* quiescent current of the whole pair, settled in reset and released
meas tran i_rst avg i(Vsup) from=100n to=118n
meas tran i_rel avg i(Vsup) from=170n to=199n
let idd_reset_ua = -1e6*i_rst
let idd_released_ua = -1e6*i_rel

* every command must fire in order on the ramps
let ok = (t_src1 gt 200n) & (t_src2 gt t_src1) & (t_snk1 gt 300n) & (t_snk2 gt t_snk1) & (t_xfast gt 515n) & (t_sfast gt t_xfast)
if ok = 0
  echo "error: a command did not assert where expected"
  quit 1
end
print edge_lo_mv edge_hi_mv edge2_lo_mv edge2_hi_mv x_lo_mv x_to_src1_ps
print idd_reset_ua idd_released_ua
.endc
.end
