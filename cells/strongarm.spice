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

* NAND set-reset latch
XM11 q outref vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM12 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM13 q outref n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM14 n1 qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM15 qb outreg vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM16 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM17 qb outreg n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM18 n2 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* output buffer
XM19 cmp qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM20 cmp qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends strongarm
