* LTTC reset from either rail with rst held, VREG at 1.0 V

* supply through a real source impedance
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vss vss 0 0
Vreg vreg 0 1.0

* rst rises 1 ns in, from low, so that the release latch starts clear; arm high as in lock
Vrst rst 0 pwl(0 0 1n 0 1.05n {vdd})
Varm arm 0 {vdd}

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
Cs1 src1 0 10f
Cs2 src2 0 10f
Ck1 snk1 0 10f
Ck2 snk2 0 10f
Cud ud 0 5f

* precharge of X to a rail until rst rises: pre=1 to vdd, pre=0 to 0 V
.param pre=1
Vpp pp 0 pwl(0 {vdd*(1-pre)} 1n {vdd*(1-pre)} 1.05n {vdd})
Vpn pn 0 pwl(0 {vdd*(1-pre)} 1n {vdd*(1-pre)} 1.05n 0)
XMpp x pp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMpn x pn vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.control
set num_threads=1
save v(x)
let settle = 0

* both runs: X from vdd, then from 0 V
foreach start 1 0
  if $start = 0
    alterparam pre=0
    reset
  end
  tran 50p 300n
  let xfinal = v(x)[length(v(x)) - 1]
  let dev = abs(v(x) - xfinal)
  meas tran t_out when dev=2m cross=last
  let t_out = t_out - 1.05n
  if t_out gt settle
    let settle = t_out
  end
  print xfinal t_out
end

let reset_settle_ns = 1e9*settle
print reset_settle_ns
.endc
.end
