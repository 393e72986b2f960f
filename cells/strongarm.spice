* StrongARM comparator, evaluates while clk is low
.subckt strongarm clk vref vreg cmp vdd vss

* clock buffer
* A single inversion: clkb is high while clk is low, and drives the tail and every precharge gate.
XMC1 clkb clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMC2 clkb clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* tail
* Deliberately weak, so the tail node stays up while the pair integrates. With a hard tail the pair
* enters triode early and the latch NMOS decide instead, at about 1.3 mV of offset per mV of their Vt.
XMT tail clkb vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* input pair, 4 um2 each
XM1 dreg vreg tail vss sg13_lv_nmos w=16u l=0.25u ng=8
XM2 dref vref tail vss sg13_lv_nmos w=16u l=0.25u ng=8

* vref reservoir
* The pair draws its channel charge from both gates as the tail falls. vreg sits on the 200 pF domain,
* vref only on its 300 ohm, 1 pF filter, which alone shifted the trip point by -6.5 mV; 2.4 pF here
* brings that below 1 mV.
XCR vref vss cap_cmim w=40u l=40u

* cross-coupled latch
* Longer than minimum, because the kit draws 2 nm of length mismatch on every device whatever its
* size, which at 0.13 um moves the trip point by about 2.5 mV per device.
XM3 outreg outref dreg vss sg13_lv_nmos w=8u l=0.26u ng=4
XM4 outref outreg dref vss sg13_lv_nmos w=8u l=0.26u ng=4
XM5 outreg outref vdd vdd sg13_lv_pmos w=3u l=0.2u ng=2
XM6 outref outreg vdd vdd sg13_lv_pmos w=3u l=0.2u ng=2

* precharge, outputs and inner nodes
XMP1 outreg clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP2 outref clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP3 dreg clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP4 dref clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* output inverters
XMI1 sref outref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2 sref outref vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMI3 sreg outreg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI4 sreg outreg vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* NOR set-reset latch
* Both inputs are low during precharge, so the latch holds the last decision.
XMS1 q sreg vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMS2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3 n1 sreg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMS4 q qb n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMS5 qb sref vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMS6 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS7 n2 sref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMS8 qb q n2 vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output gate
* cmp = NOR(sreg, qb) repeats the function of q, so a low decision reaches cmp one gate after sreg
* instead of three.
XMO1 cmp sreg vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMO2 cmp qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMO3 n3 sreg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMO4 cmp qb n3 vdd sg13_lv_pmos w=2u l=0.13u ng=1

* matching gate load on sref
* Without it the two inverters switch at different speeds, and their Miller charge on the latch nodes
* showed up as more than 1 mV of offset.
XMO5 vss sref vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMO6 vdd sref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends strongarm
