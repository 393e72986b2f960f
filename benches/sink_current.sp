* Sink stage: snk1 and snk2 on, VREG held at 1.0 V

* supply and held rail
Vdd vdd_pin 0 {vdd}
Rdd vdd_pin vdd 0.1
Vsink vreg_sink 0 1.0

* commands as the detector drives them, snk1 then snk2 0.5 ns later
Vsnk1 snk1_pin 0 PULSE(0 {vdd} 0.1n 50p 50p 10n 20n)
Vsnk2 snk2_pin 0 PULSE(0 {vdd} 0.6n 50p 50p 10n 20n)
Rsnk1 snk1_pin snk1 10
Rsnk2 snk2_pin snk2 10

Xsink snk1 snk2 vreg_sink vdd 0 sink_array

.control
set num_threads=1
save i(Vsink)
tran 2p 1.6n
let isink = -i(Vsink)
meas tran sink_total avg isink from=1.4n to=1.6n
let sink_ma = 1000 * sink_total
print sink_ma
.endc
.end
