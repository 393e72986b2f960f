Proportional units: S1, S2, snk1 and snk2 forced on and off, VREG held at 1.0 V and at the second edges

* supply and held rails; each rail moves 30 mV towards its own segments' second edge from 2.2 to 3.0 ns
Vdd vdd_pin 0 {vdd}
Rdd vdd_pin vdd 0.1
Vsource vreg_source 0 PWL(0 1.0 2.2n 1.0 2.25n 0.97 3.0n 0.97 3.05n 1.0)
Vsink vreg_sink 0 PWL(0 1.0 2.2n 1.0 2.25n 1.03 3.0n 1.03 3.05n 1.0)
Voff off 0 0

* commands staggered by 0.5 ns so each segment shows its own edges: on in the order S1, S2, snk1,
* snk2, off in the order S2, S1, snk2, snk1
Vsrc1 src1_pin 0 PWL(0 0 0.1n 0 0.15n {vdd} 4.0n {vdd} 4.05n 0)
Vsrc2 src2_pin 0 PWL(0 0 0.6n 0 0.65n {vdd} 3.5n {vdd} 3.55n 0)
Vsnk1 snk1_pin 0 PWL(0 0 1.1n 0 1.15n {vdd} 5.0n {vdd} 5.05n 0)
Vsnk2 snk2_pin 0 PWL(0 0 1.6n 0 1.65n {vdd} 4.5n {vdd} 4.55n 0)
Rsrc1 src1_pin src1 10
Rsrc2 src2_pin src2 10
Rsnk1 snk1_pin snk1 10
Rsnk2 snk2_pin snk2 10

Xsource off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ src1 src2 vdd vreg_source 0 coarse_array
Xsink snk1 snk2 vreg_sink vdd 0 sink_array

.control
set num_threads=1
save i(Vsource) i(Vsink) v(src1) v(src2) v(snk1) v(snk2)
tran 2p 5.6n
let isource = i(Vsource)
let isink = -i(Vsink)
meas tran command_high find v(src1) at=2n
let command_half = 0.5 * command_high

* first segments alone, each before its partner turns on
meas tran s1_final avg isource from=0.5n to=0.6n
meas tran snk1_final avg isink from=1.5n to=1.6n

* sets at VREG 1.0 V and at the second edges
meas tran source_total avg isource from=1.9n to=2.1n
meas tran sink_total avg isink from=1.9n to=2.1n
meas tran source_edge_total avg isource from=2.7n to=2.9n
meas tran sink_edge_total avg isink from=2.7n to=2.9n

* turn-on, command at half swing to 90% of the segment's own current
let s1_on_level = 0.9 * s1_final
let snk1_on_level = 0.9 * snk1_final
let s2_on_level = s1_final + 0.9 * (source_total - s1_final)
let snk2_on_level = snk1_final + 0.9 * (sink_total - snk1_final)
meas tran s1_on trig v(src1) val=command_half rise=1 targ isource val=s1_on_level td=0.1n rise=1
meas tran s2_on trig v(src2) val=command_half rise=1 targ isource val=s2_on_level td=0.6n rise=1
meas tran snk1_on trig v(snk1) val=command_half rise=1 targ isink val=snk1_on_level td=1.1n rise=1
meas tran snk2_on trig v(snk2) val=command_half rise=1 targ isink val=snk2_on_level td=1.6n rise=1

* turn-off, command at half swing to 10% of the segment's own current
meas tran source_before_off avg isource from=3.3n to=3.5n
meas tran s1_before_off avg isource from=3.8n to=4.0n
meas tran sink_before_off avg isink from=4.3n to=4.5n
meas tran snk1_before_off avg isink from=4.8n to=5.0n
let s2_off_level = s1_before_off + 0.1 * (source_before_off - s1_before_off)
let s1_off_level = 0.1 * s1_before_off
let snk2_off_level = snk1_before_off + 0.1 * (sink_before_off - snk1_before_off)
let snk1_off_level = 0.1 * snk1_before_off
meas tran s2_off trig v(src2) val=command_half fall=1 targ isource val=s2_off_level td=3.5n fall=1
meas tran s1_off trig v(src1) val=command_half fall=1 targ isource val=s1_off_level td=4.0n fall=1
meas tran snk2_off trig v(snk2) val=command_half fall=1 targ isink val=snk2_off_level td=4.5n fall=1
meas tran snk1_off trig v(snk1) val=command_half fall=1 targ isink val=snk1_off_level td=5.0n fall=1

let source_ma = 1000 * source_total
let sink_ma = 1000 * sink_total
let source_edge_ma = 1000 * source_edge_total
let sink_edge_ma = 1000 * sink_edge_total
let s1_ma = 1000 * s1_final
let snk1_ma = 1000 * snk1_final
let source_on_ps = 1e12 * s1_on
let sink_on_ps = 1e12 * snk1_on
let s2_on_ps = 1e12 * s2_on
let snk2_on_ps = 1e12 * snk2_on
let s1_off_ps = 1e12 * s1_off
let s2_off_ps = 1e12 * s2_off
let snk1_off_ps = 1e12 * snk1_off
let snk2_off_ps = 1e12 * snk2_off
print source_ma sink_ma source_edge_ma sink_edge_ma s1_ma snk1_ma source_on_ps sink_on_ps s2_on_ps snk2_on_ps s1_off_ps s2_off_ps snk1_off_ps snk2_off_ps

* the sets again at the same process and supply, hot
option temp=100
tran 2p 2.1n
let isource = i(Vsource)
let isink = -i(Vsink)
meas tran source_hot_total avg isource from=1.9n to=2.1n
meas tran sink_hot_total avg isink from=1.9n to=2.1n
let source_hot_ma = 1000 * source_hot_total
let sink_hot_ma = 1000 * sink_hot_total

print source_hot_ma sink_hot_ma
.endc
.end
