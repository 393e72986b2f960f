Replica loops: start-up from rest as the supply and VREG ramp, and the idle current of each array

* supply ramps from 0 over 100 ns and VREG with it, each array on its own sources
Vdd_source vdd_source 0 PWL(0 0 10n 0 110n {vdd})
Vdd_sink vdd_sink 0 PWL(0 0 10n 0 110n {vdd})
Vreg_source vreg_source 0 PWL(0 0 10n 0 110n 1.0)
Vreg_sink vreg_sink 0 PWL(0 0 10n 0 110n 1.0)
Voff off 0 0

Xsource off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off off off off off off off off off off off off
+ off off vdd_source vreg_source 0 coarse_array
Xsink off off vreg_sink vdd_sink 0 sink_array

.control
set num_threads=1
save v(xsource.source_level) v(xsink.reference_level) v(xsink.sink_level) i(Vdd_source) i(Vdd_sink) i(Vreg_source) i(Vreg_sink)
tran 1n 4u 0 1n uic
let source = v(xsource.source_level)
let sink = v(xsink.sink_level)

* start-up: from the end of the ramp to the last time each level is 3 mV off its final value,
* about 1% of the set current at typical
meas tran source_final avg source from=3.8u to=4u
meas tran sink_final avg sink from=3.8u to=4u
let source_error = abs(source - source_final) - 3m
let sink_error = abs(sink - sink_final) - 3m
meas tran source_settled when source_error=0 cross=last
meas tran sink_settled when sink_error=0 cross=last
let source_startup_ns = 1e9 * (source_settled - 110n)
let sink_startup_ns = 1e9 * (sink_settled - 110n)

* idle current: supply and VREG current of each array with every segment and unit off
meas tran source_supply avg i(Vdd_source) from=3.8u to=4u
meas tran sink_supply avg i(Vdd_sink) from=3.8u to=4u
meas tran source_vreg avg i(Vreg_source) from=3.8u to=4u
meas tran sink_vreg avg i(Vreg_sink) from=3.8u to=4u
let source_idle_ua = -1e6 * (source_supply + source_vreg)
let sink_idle_ua = -1e6 * (sink_supply + sink_vreg)
let replica_idle_ua = source_idle_ua + sink_idle_ua
let source_final_v = source_final
let sink_final_v = sink_final
print source_final_v source_startup_ns sink_final_v sink_startup_ns source_idle_ua sink_idle_ua replica_idle_ua
.endc
.end
