* Coprail core: the seven analog blocks and their estimated wire loads
.subckt coprail_core vdd vss vreg vref clk tune_lo0 tune_lo1 tune_lo2 tune_hi0 tune_hi1 tune_hi2
+ rst_x arm hold_src2 hold_snk2 cmp in_range src1 src2 snk1 snk2 fine_p
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10
+ coarse11 coarse12 coarse13 coarse14 coarse15 coarse16 coarse17 coarse18 coarse19 coarse20
+ coarse21 coarse22 coarse23 coarse24 coarse25 coarse26 coarse27 coarse28 coarse29 coarse30
+ coarse31 coarse32 coarse33 coarse34 coarse35 coarse36 coarse37 coarse38 coarse39 coarse40
+ coarse41 coarse42 coarse43 coarse44 coarse45 coarse46 coarse47
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27
+ fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40
+ fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53
+ fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63

* proportional path
Xcouple vreg x coupling_cap
Xlttc x rst_x arm in_range ud pbias nbias vdd vss lttc
Xwindow x ud arm hold_src2 hold_snk2 tune_lo0 tune_lo1 tune_lo2 tune_hi0 tune_hi1 tune_hi2 pbias nbias
+ src1 src2 snk1 snk2 in_range vdd vss lock_range

* integral loop
Xsample clk vref vreg cmp vdd vss strongarm
Xcoarse
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10
+ coarse11 coarse12 coarse13 coarse14 coarse15 coarse16 coarse17 coarse18 coarse19 coarse20
+ coarse21 coarse22 coarse23 coarse24 coarse25 coarse26 coarse27 coarse28 coarse29 coarse30
+ coarse31 coarse32 coarse33 coarse34 coarse35 coarse36 coarse37 coarse38 coarse39 coarse40
+ coarse41 coarse42 coarse43 coarse44 coarse45 coarse46 coarse47
+ src1 src2 vdd vreg vss coarse_array
Xfine
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27
+ fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40
+ fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53
+ fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine_p vdd vreg vss fine_array
Xsink snk1 snk2 vreg vdd vss sink_array

* estimated wire loads, not extracted
* X is kept short between the MIM and the inverters
Cwire_x x vss 5f
* the commands run along the arrays to the segment drivers
Cwire_src1 src1 vss 30f
Cwire_src2 src2 vss 30f
Cwire_snk1 snk1 vss 30f
Cwire_snk2 snk2 vss 30f
Cwire_ud ud vss 5f
Cwire_in_range in_range vss 10f
* the VREG strap over both arrays and the sink
Cwire_vreg vreg vss 1p
Cwire_cmp cmp vss 10f
Cwire_clk clk vss 20f
Cwire_vref vref vss 20f
.ends coprail_core
