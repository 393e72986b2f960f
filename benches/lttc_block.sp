* Drawn LTTC: reset from either rail with rst held and arm low, VREG at 1.0 V

* supply through a real source impedance
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vss vss 0 0
Vreg vreg_src 0 1.0
Rreg vreg_src vreg 1

* arm low, as from enable to the first lock
Varm arm 0 0

* X is pulled to vdd until rst first rises at 5 ns, and to ground until it rises again at 175 ns.
* rst falls in between, so the second reset starts as a fresh one.
Vrst rst 0 pwl(0 0 5n 0 5.05n {vdd} 160n {vdd} 160.05n 0 175n 0 175.05n {vdd})
Vpp pp 0 pwl(0 0 5n 0 5.05n {vdd})
Vpn pn 0 pwl(0 0 165n 0 165.05n {vdd} 175n {vdd} 175.05n 0)
XMpp x pp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMpn x pn vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* default tune code 100
Vtl0 tl0 0 0
Vtl1 tl1 0 0
Vtl2 tl2 0 {vdd}
Vth0 th0 0 0
Vth1 th1 0 0
Vth2 th2 0 {vdd}

* the coupling capacitor and the detector, as schematics
.include $ROOT/cells/coupling_cap.spice
.include $ROOT/cells/lock_range.spice
Xcc vreg x coupling_cap
Xlttc x rst arm in_range ud pbias nbias vdd vss lttc
Xdet x ud arm vss vss tl0 tl1 tl2 th0 th1 th2 pbias nbias src1 src2 snk1 snk2 in_range vdd vss lock_range

* estimated wire loads of the detector's commands
Cw_src1 src1 0 30f
Cw_src2 src2 0 30f
Cw_snk1 snk1 0 30f
Cw_snk2 snk2 0 30f

.control
set num_threads=1
save v(x) v(vsup)
tran 50p 330n
meas tran vdd_q find v(vsup) at=1n

* final level of each reset, 150 ns after rst rises
meas tran x_high find v(x) at=155n
meas tran x_low find v(x) at=325n
let dev_high = abs(v(x) - x_high)
let dev_low = abs(v(x) - x_low)

* A measure that finds no event keeps its starting value, and the check below fails.
let t_high = -1
let t_low = -1
let start_high = -1
let start_low = -1
meas tran start_high find v(x) at=5n
meas tran start_low find v(x) at=175n
meas tran t_high when dev_high=2m cross=last from=5.05n to=155n
meas tran t_low when dev_low=2m cross=last from=175.05n to=325n
let ok = (t_high gt 5.05n) & (t_low gt 175.05n) & (start_high gt 0.9*vdd_q) & (start_low lt 0.1*vdd_q)
if ok = 0
  echo "error: X did not start at a rail or never came within 2 mV of its final level"
  quit 1
end

let from_high_ns = 1e9*(t_high - 5.05n)
let from_low_ns = 1e9*(t_low - 175.05n)
let reset_settle_ns = from_high_ns
if from_low_ns gt from_high_ns
  let reset_settle_ns = from_low_ns
end
print x_high x_low from_high_ns from_low_ns
print reset_settle_ns
.endc
.end
