* Lock-range window and proportional path delay at the default tune code 100

* LTTC and detector on their own supply, so idd_ua is theirs alone
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vss vss 0 0

* segment drivers on a second supply
Vsupa vsupa 0 {vdd}
Rsupa vsupa vdda 0.1

* VREG as the coupling capacitor sees it
* Reset at 1.0 V, slow ramps down and up through both segments, then 47.5 mV in 1 ns down and up.
Vreg vreg 0 pwl(0 1.0 200n 1.0 360n 0.92 370n 0.92 400n 1.0
+ 420n 1.0 580n 1.08 590n 1.08 620n 1.0
+ 640n 1.0 641n 0.9525 650n 0.9525 670n 1.0
+ 700n 1.0 701n 1.0475 710n 1.0475)

* segment outputs held at 1.0 V, each through its own source
Vsrcreg vreg_src 0 1.0
Vsnkreg vreg_snk 0 1.0

* controls with 50 ps edges; rst rises from low so that the release latch starts clear
Vrst rst 0 pwl(0 0 2n 0 2.05n {vdd} 150n {vdd} 150.05n 0)
Varm arm 0 pwl(0 0 120n 0 120.05n {vdd})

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
Xsource off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ src1 src2 vdda vreg_src 0 coarse_array
Xsink snk1 snk2 vreg_snk vdda 0 sink_array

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
save v(vsup) v(vreg) v(x) v(src1) v(src2) v(snk1) v(snk2) v(in_range) i(Vsup) i(Vsrcreg) i(Vsnkreg)
tran 50p 712n
meas tran vdd_q find v(vsup) at=1n
let half = vdd_q/2
let isrc = i(Vsrcreg)
let isnk = -i(Vsnkreg)

* Every measure starts at -1: a measure that finds no event keeps that value, and the check below fails.
let t_src1 = -1
let t_src2 = -1
let t_snk1 = -1
let t_snk2 = -1
let t_xlo = -1
let t_s1 = -1
let t_xhi = -1
let t_k1 = -1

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
meas tran x_hi find v(x) at=t_snk1
let edge_lo_mv = 1000*(1.0 - v_src1)
let edge2_lo_mv = 1000*(1.0 - v_src2)
let edge_hi_mv = 1000*(v_snk1 - 1.0)
let edge2_hi_mv = 1000*(v_snk2 - 1.0)

* S1 and snk1 alone, halfway between the first and second edges
let t_s1_only = (t_src1 + t_src2)/2
let t_k1_only = (t_snk1 + t_snk2)/2
meas tran s1_ma find isrc at=t_s1_only
meas tran snk1_ma find isnk at=t_k1_only
let s1_level = 0.9*s1_ma
let k1_level = 0.9*snk1_ma

* fast steps: X through the slow-ramp edge to 90% of the first segment's current
meas tran t_xlo when v(x)=x_lo fall=1 from=639n to=650n
meas tran t_s1 when isrc=s1_level rise=1 from=639n to=650n
meas tran t_xhi when v(x)=x_hi rise=1 from=699n to=710n
meas tran t_k1 when isnk=k1_level rise=1 from=699n to=710n
let ok_step = (t_xlo gt 639n) & (t_s1 gt t_xlo) & (t_xhi gt 699n) & (t_k1 gt t_xhi)
if ok_step = 0
  echo "error: the fast steps found no edge or no segment current"
  quit 1
end
let x_to_s1_ps = 1e12*(t_s1 - t_xlo)
let x_to_snk1_ps = 1e12*(t_k1 - t_xhi)

* LTTC and detector, settled and released
meas tran i_rel avg i(Vsup) from=170n to=199n
let idd_ua = -1e6*i_rel
let s1_ma = 1000*s1_ma
let snk1_ma = 1000*snk1_ma

print edge_lo_mv edge_hi_mv edge2_lo_mv edge2_hi_mv
print x_to_s1_ps x_to_snk1_ps idd_ua s1_ma snk1_ma
.endc
.end
