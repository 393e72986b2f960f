Unit currents of the PMOS arrays and the NMOS sink at VREG 1.0 V

* one supply and one held rail per instance, so no current shares a source
Vdd_coarse_off vdd_coarse_off_pin 0 {vdd}
Rdd_coarse_off vdd_coarse_off_pin vdd_coarse_off 0.1
Vreg_coarse_off vreg_coarse_off 0 1.0
Vdd_coarse_one vdd_coarse_one_pin 0 {vdd}
Rdd_coarse_one vdd_coarse_one_pin vdd_coarse_one 0.1
Vreg_coarse_one vreg_coarse_one 0 1.0
Vdd_coarse_all vdd_coarse_all_pin 0 {vdd}
Rdd_coarse_all vdd_coarse_all_pin vdd_coarse_all 0.1
Vreg_coarse_all vreg_coarse_all 0 1.0
Vdd_s1 vdd_s1_pin 0 {vdd}
Rdd_s1 vdd_s1_pin vdd_s1 0.1
Vreg_s1 vreg_s1 0 1.0
Vdd_s2 vdd_s2_pin 0 {vdd}
Rdd_s2 vdd_s2_pin vdd_s2 0.1
Vreg_s2 vreg_s2 0 1.0
Vdd_fine_off vdd_fine_off_pin 0 {vdd}
Rdd_fine_off vdd_fine_off_pin vdd_fine_off 0.1
Vreg_fine_off vreg_fine_off 0 1.0
Vdd_fine_one vdd_fine_one_pin 0 {vdd}
Rdd_fine_one vdd_fine_one_pin vdd_fine_one 0.1
Vreg_fine_one vreg_fine_one 0 1.0
Vdd_snk1 vdd_snk1_pin 0 {vdd}
Rdd_snk1 vdd_snk1_pin vdd_snk1 0.1
Vreg_snk1 vreg_snk1 0 1.0
Vdd_snk2 vdd_snk2_pin 0 {vdd}
Rdd_snk2 vdd_snk2_pin vdd_snk2 0.1
Vreg_snk2 vreg_snk2 0 1.0

* bits high at VDD
Von on 0 {vdd}

* leakage references with every bit low
Xcoarse_off 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 vdd_coarse_off vreg_coarse_off 0 coarse_array
Xfine_off 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0
+ 0 vdd_fine_off vreg_fine_off 0 fine_array

* one unit, all 48 units, each segment
Xcoarse_one on 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 vdd_coarse_one vreg_coarse_one 0 coarse_array
Xcoarse_all on on on on on on on on on on on on
+ on on on on on on on on on on on on
+ on on on on on on on on on on on on
+ on on on on on on on on on on on on
+ 0 0 vdd_coarse_all vreg_coarse_all 0 coarse_array
Xs1 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ on 0 vdd_s1 vreg_s1 0 coarse_array
Xs2 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 on vdd_s2 vreg_s2 0 coarse_array
Xfine_one on 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0
+ 0 vdd_fine_one vreg_fine_one 0 fine_array
Xsnk1 on 0 vreg_snk1 vdd_snk1 0 sink_array
Xsnk2 0 on vreg_snk2 vdd_snk2 0 sink_array

.control
set num_threads=1
op
let coarse_unit_ma = 1000 * (i(Vreg_coarse_one) - i(Vreg_coarse_off))
let fine_unit_ma = 1000 * (i(Vreg_fine_one) - i(Vreg_fine_off))
let ratio = coarse_unit_ma / fine_unit_ma
let coarse_all_ma = 1000 * (i(Vreg_coarse_all) - i(Vreg_coarse_off))
let s1_ma = 1000 * (i(Vreg_s1) - i(Vreg_coarse_off))
let s2_ma = 1000 * (i(Vreg_s2) - i(Vreg_coarse_off))
let snk1_ma = -1000 * i(Vreg_snk1)
let snk2_ma = -1000 * i(Vreg_snk2)
print coarse_unit_ma fine_unit_ma ratio coarse_all_ma s1_ma s2_ma snk1_ma snk2_ma

* same process and supply, hot
option temp=100
op
let coarse_all_hot_ma = 1000 * (i(Vreg_coarse_all) - i(Vreg_coarse_off))
let coarse_unit_hot_ma = 1000 * (i(Vreg_coarse_one) - i(Vreg_coarse_off))
let fine_unit_hot_ma = 1000 * (i(Vreg_fine_one) - i(Vreg_fine_off))
print coarse_all_hot_ma coarse_unit_hot_ma fine_unit_hot_ma
.endc
.end
