* StrongARM comparator, fires on the falling clock edge
.subckt strongarm clk vref vreg cmp vdd vss

* clock buffer
XMC1 clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMC2 clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* tail and input pair
XM1 dreg vreg vss vss sg13_lv_nmos w=1u l=4u ng=1
XM2 dref vref vss vss sg13_lv_nmos w=1u l=4u ng=1

* cross-coupled latch
XM3 outreg outref dreg vss sg13_lv_nmos w=1u l=0.13u ng=1
XM4 outref outreg dref vss sg13_lv_nmos w=1u l=0.13u ng=1
XM5 outreg outref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM6 outref outreg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* precharge
XM7 outreg clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM8 outref clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* output inverters, equal load on both latch nodes
XM11 sref outref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM12 sref outref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM13 sreg outreg vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM14 sreg outreg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* NOR set-reset latch
XM15 q sreg vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM16 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM17 n1 sreg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM18 q qb n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM19 qb sref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM20 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM21 n2 sref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM22 qb q n2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* output buffer
XM23 cmp qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM24 cmp qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends strongarm
