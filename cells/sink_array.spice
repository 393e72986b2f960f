* Proportional NMOS sink from VREG in two segments
.subckt sink_array snk1 snk2 vreg vdd vss

* power devices in saturation at VREG 1.0 V, 0.27 mA/um at the slow corner
* snk1 is kept to 11 um (4.3 mA at typical) so that its turn-off travel stays inside the window
* at the detector's delay of about 0.9 ns; 66 um of snk2 bring the pair to about 21 mA at slow
XN1 vreg g1 vss vss sg13_lv_nmos w=11u l=0.13u ng=11
XN2 vreg g2 vss vss sg13_lv_nmos w=66u l=0.13u ng=66

* snk1 buffer, tapered 1 to 4 into about 15 fF of gate
XB1an b1 snk1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
XB1ap b1 snk1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3
XB1bn g1 b1 vss vss sg13_lv_nmos w=6u l=0.13u ng=6
XB1bp g1 b1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12

* snk2 buffer, tapered 1 to 4 into about 90 fF of gate
XB2an b2 snk2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XB2ap b2 snk2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
XB2bn g2 b2 vss vss sg13_lv_nmos w=8u l=0.13u ng=8
XB2bp g2 b2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=16
.ends sink_array
