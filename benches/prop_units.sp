Proportional units: S1, S2, snk1 and snk2 forced on, VREG held at 1.0 V

* supply and held rail
Vdd vdd_pin 0 {vdd}
Rdd vdd_pin vdd 0.1
Vsource vreg_source 0 1.0
Vsink vreg_sink 0 1.0
Voff off 0 0

* commands: S1, S2, snk1, snk2 staggered by 0.5 ns so each segment shows its own edge
Vsrc1 src1_pin 0 PULSE(0 {vdd} 0.1n 50p 50p 10n 20n)
Vsrc2 src2_pin 0 PULSE(0 {vdd} 0.6n 50p 50p 10n 20n)
Vsnk1 snk1_pin 0 PULSE(0 {vdd} 1.1n 50p 50p 10n 20n)
Vsnk2 snk2_pin 0 PULSE(0 {vdd} 1.6n 50p 50p 10n 20n)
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
save i(Vsource) i(Vsink) v(src1) v(snk1)
tran 2p 2.1n
let isource = i(Vsource)
let isink = -i(Vsink)

* segment edges: 90% of S1 and of snk1, each before its partner turns on
meas tran s1_final avg isource from=0.5n to=0.6n
meas tran snk1_final avg isink from=1.5n to=1.6n
let s1_level = 0.9 * s1_final
let snk1_level = 0.9 * snk1_final
meas tran command_high find v(src1) at=2n
let command_half = 0.5 * command_high
meas tran s1_on trig v(src1) val=command_half rise=1 targ isource val=s1_level rise=1
meas tran snk1_on trig v(snk1) val=command_half rise=1 targ isink val=snk1_level rise=1

meas tran source_total avg isource from=1.9n to=2.1n
meas tran sink_total avg isink from=1.9n to=2.1n
let source_ma = 1000 * source_total
let sink_ma = 1000 * sink_total
let source_on_ps = 1e12 * s1_on
let sink_on_ps = 1e12 * snk1_on
print source_ma sink_ma source_on_ps sink_on_ps
.endc
.end
