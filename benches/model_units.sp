* Segment and unit currents at VREG 1.0 V and 100 mV away, for the model's conductances

* one supply and one held rail per instance, so no current shares a source
Vdd vdd_pin 0 {vdd}
Rdd vdd_pin vdd 0.1
Vreg_off vreg_off 0 1.0
Vreg_s1 vreg_s1 0 1.0
Vreg_s2 vreg_s2 0 1.0
Vreg_coarse vreg_coarse 0 1.0
Vreg_fine_off vreg_fine_off 0 1.0
Vreg_fine vreg_fine 0 1.0
Vreg_k1 vreg_k1 0 1.0
Vreg_k2 vreg_k2 0 1.0

* bits high at VDD
Von on 0 {vdd}

* leakage reference with every bit low, then S1, S2 and one coarse unit
Xoff 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 vdd vreg_off 0 coarse_array
Xs1 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ on 0 vdd vreg_s1 0 coarse_array
Xs2 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 on vdd vreg_s2 0 coarse_array
Xcoarse on 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 vdd vreg_coarse 0 coarse_array

* one fine unit against its own leakage reference
Xfine_off 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0
+ 0 vdd vreg_fine_off 0 fine_array
Xfine on 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0
+ 0 vdd vreg_fine 0 fine_array

* sink segments
Xk1 on 0 vreg_k1 vdd 0 sink_array
Xk2 0 on vreg_k2 vdd 0 sink_array

.control
set num_threads=1
op
let s1_ma = 1000 * (i(Vreg_s1) - i(Vreg_off))
let s2_ma = 1000 * (i(Vreg_s2) - i(Vreg_off))
let coarse_unit_ma = 1000 * (i(Vreg_coarse) - i(Vreg_off))
let fine_unit_ma = 1000 * (i(Vreg_fine) - i(Vreg_fine_off))
let snk1_ma = -1000 * i(Vreg_k1)
let snk2_ma = -1000 * i(Vreg_k2)
print s1_ma s2_ma coarse_unit_ma fine_unit_ma snk1_ma snk2_ma

* the sources 100 mV down and the sinks 100 mV up, as in the droop and the overshoot
alter vreg_off dc = 0.9
alter vreg_s1 dc = 0.9
alter vreg_s2 dc = 0.9
alter vreg_coarse dc = 0.9
alter vreg_fine_off dc = 0.9
alter vreg_fine dc = 0.9
alter vreg_k1 dc = 1.1
alter vreg_k2 dc = 1.1
op
let s1_low_ma = 1000 * (i(Vreg_s1) - i(Vreg_off))
let s2_low_ma = 1000 * (i(Vreg_s2) - i(Vreg_off))
let coarse_unit_low_ma = 1000 * (i(Vreg_coarse) - i(Vreg_off))
let fine_unit_low_ma = 1000 * (i(Vreg_fine) - i(Vreg_fine_off))
let snk1_high_ma = -1000 * i(Vreg_k1)
let snk2_high_ma = -1000 * i(Vreg_k2)
print s1_low_ma s2_low_ma coarse_unit_low_ma fine_unit_low_ma snk1_high_ma snk2_high_ma

* the code's units 100 mV up, for the overshoot
alter vreg_off dc = 1.1
alter vreg_coarse dc = 1.1
op
let coarse_unit_high_ma = 1000 * (i(Vreg_coarse) - i(Vreg_off))
print coarse_unit_high_ma
.endc
.end
