* Short transistor run of the 1 to 20 mA step: the core with the code held at its 1 mA value

* The controller is replaced by fixed levels: coarse code 0, the fine units of fine_code.inc
* (written by the model bench for this corner), fine_p low, both second segments enabled. X is
* reset, then armed and released before the step, so no start-up is simulated. The clock is held low.
.param t_release=120n t_step=130n t_end=140n

* supply, reference and clock through the regulator bench's source impedances
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.1
Vref_source vref_source 0 {vref}
Rref vref_source vref 500
Cref vref 0 1p
Vclock clk_source 0 0
Rclock clk_source clk 50
Vlow low 0 0
Vhigh high 0 {vdd}

* X held in reset from the start, and released as the controller releases it at the first lock:
* arm rises with the fall of rst. Armed 20 ns ahead, the weak switch closed for those 20 ns, and
* its gate's charge kicked X up far enough to fire a sink pulse, so the rail rested 12 to 19 mV low.
Vrst rst_x 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 50p} 0)
Varm arm 0 pwl(0 0 {t_release} 0 {t_release + 50p} {vdd})

.include $ROOT/cells/coprail_core.spice
.include fine_code.inc

Xcore vdd 0 vreg vref clk low low high low low high
+ rst_x arm low low cmp in_range src1 src2 snk1 snk2 low
+ low low low low low low low low low low low low
+ low low low low low low low low low low low low
+ low low low low low low low low low low low low
+ low low low low low low low low low low low low
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27
+ fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40
+ fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53
+ fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ coprail_core

* The domain and the load, 1 to 20 mA with a 1 ns edge. The code's fraction of a fine unit comes
* from the first operating point, where a bench source holds VREG at 1.0 V, so that the rail rests
* at 1.0 V once the hold is opened.
Cdomain vreg 0 200p
Iload vreg 0 pwl(0 1m {t_step} 1m {t_step + 1n} 20m)
Itrim 0 vreg 0
Vhold hold 0 1.0
Rhold hold vreg 1m

.control
set num_threads=1
op
let trim = -i(Vhold)
let trim_ua = 1e6*trim
print trim_ua
alter itrim dc = trim
alter rhold = 1e12
save v(vreg) v(src1) v(src2) v(snk1) v(snk2) v(high)
tran 0.1n 140n 0 0.2n
let vreg = v(vreg)

* The first dip alone, up to the fall of src1: the proportional path without the controller brings
* VREG back past the first edge, and its later dips belong to segments that the controller would
* hold. At fast the second source segment then relays below the rest, so VREG need not reach it.
let v_start = 1e30
let v_rest = 1e30
let t_back = -1
let v_low = 1e30
let t_low = -1
meas tran v_start find vreg at=1n
meas tran v_rest avg vreg from=125n to=130n
if (abs(v_start - 1.0) gt 2m) | (abs(v_rest - 1.0) gt 20m)
  echo "error: VREG did not rest near 1.0 V before the step"
  quit 1
end
let src1_above_half = v(src1) - 0.5*v(high)
meas tran t_back when src1_above_half=0 fall=1 from=130.5n to=140n
if t_back lt 130.5n
  echo "error: src1 did not fall again inside the run"
  quit 1
end
meas tran v_low min vreg from=130n to=t_back
meas tran t_low min_at vreg from=130n to=t_back
let rest_v = v_rest
let undershoot_mv = 1000*(v_rest - v_low)
let droop_turn_ns = 1e9*(t_low - 130n)
let back_ns = 1e9*(t_back - 130n)
print rest_v undershoot_mv droop_turn_ns back_ns
.endc
.end
