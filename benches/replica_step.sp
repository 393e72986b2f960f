Replica loops: step response of each level to a 10 mV step of VREG, and the kick of one switching

* supply and held rail; both arrays share VREG, whose step the dividers pass to the loops
Vdd vdd_pin 0 {vdd}
Rdd vdd_pin vdd 0.1
Vreg vreg 0 PWL(0 1.0 0.2u 1.0 0.201u 1.01)
Voff off 0 0

* S2 and snk2 switched on at 3 us, so the step has settled before the kick
Vsrc2 src2 0 PWL(0 0 3u 0 3.00005u {vdd})
Vsnk2 snk2 0 PWL(0 0 3u 0 3.00005u {vdd})

Xsource off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off src2 vdd vreg 0 coarse_array
Xsink off snk2 vreg vdd 0 sink_array

.control
set num_threads=1
save v(xsource.source_level) v(xsink.reference_level) v(xsink.sink_level)
tran 1n 6u 0 1n
let source = v(xsource.source_level)
let reference = v(xsink.reference_level)
let sink = v(xsink.sink_level)

* step: overshoot past the final change, and time from the step to the last 90% crossing
meas tran source_before find source at=0.19u
meas tran source_after avg source from=2.8u to=2.95u
meas tran source_max max source from=0.2u to=2.95u
meas tran source_min min source from=0.2u to=2.95u
meas tran reference_before find reference at=0.19u
meas tran reference_after avg reference from=2.8u to=2.95u
meas tran reference_max max reference from=0.2u to=2.95u
meas tran reference_min min reference from=0.2u to=2.95u
let source_change = source_after - source_before
let reference_change = reference_after - reference_before
let source_peak = source_max
if source_change < 0
  let source_peak = source_min
end
let reference_peak = reference_max
if reference_change < 0
  let reference_peak = reference_min
end
let source_overshoot_pct = 100 * (source_peak - source_after) / source_change
let reference_overshoot_pct = 100 * (reference_peak - reference_after) / reference_change
let source_ninety = source_before + 0.9 * source_change
let reference_ninety = reference_before + 0.9 * reference_change
meas tran source_settled when source=source_ninety cross=last from=0.2u to=2.95u
meas tran reference_settled when reference=reference_ninety cross=last from=0.2u to=2.95u
let source_settle_ns = 1e9 * (source_settled - 0.2u)
let reference_settle_ns = 1e9 * (reference_settled - 0.2u)
let source_change_mv = 1000 * source_change
let reference_change_mv = 1000 * reference_change

* kick of one switching of the second segments, and the time back to within 1%
meas tran source_idle avg source from=2.9u to=3.0u
meas tran sink_idle avg sink from=2.9u to=3.0u
meas tran source_kicked max source from=3.0u to=3.1u
meas tran sink_kicked min sink from=3.0u to=3.1u
let source_kick_pct = 100 * (source_kicked - source_idle) / source_idle
let sink_kick_pct = 100 * (sink_idle - sink_kicked) / sink_idle
let source_back = 1.01 * source_idle
let sink_back = 0.99 * sink_idle
meas tran source_recovered when source=source_back fall=last
meas tran sink_recovered when sink=sink_back rise=last
let source_recovery_ns = 1e9 * (source_recovered - 3.0u)
let sink_recovery_ns = 1e9 * (sink_recovered - 3.0u)

print source_change_mv source_overshoot_pct source_settle_ns reference_change_mv reference_overshoot_pct reference_settle_ns
print source_kick_pct source_recovery_ns sink_kick_pct sink_recovery_ns
.endc
.end
