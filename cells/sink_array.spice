* Proportional NMOS sink from VREG in two segments
.subckt sink_array snk1 snk2 vreg vdd vss

* reference current: the amplifier holds the reference drain at 0.6 VREG, so the PMOS carries
* 0.6 VREG / 114 kohm (5.3 uA at slow) and follows rppd and not the corner; the PMOS is long enough to stay
* saturated from 0.2 V, so its copies give the same current whatever the sink level
XPreference reference_drain reference_level vdd vdd sg13_lv_pmos w=2u l=1u ng=2

* reference and VREG dividers, both taken at 0.4
XRreference0 reference_drain reference_tap vss rppd w=0.5u l=67u
XRreference1 reference_tap reference_1 vss rppd w=0.5u l=67u
* about a third of a unit of rsil in the lower leg trims the reference down at fast by its temperature rise
XRreference2 reference_1 reference_0 vss rppd w=0.5u l=42u
XRreference3 reference_0 vss vss rsil w=0.5u l=1000u
XRdivider0 vreg divider_3 vss rppd w=0.5u l=144u
XRdivider1 divider_3 divider_2 vss rppd w=0.5u l=144u
XRdivider2 divider_2 vreg_tap vss rppd w=0.5u l=144u
XRdivider3 vreg_tap divider_1 vss rppd w=0.5u l=144u
XRdivider4 divider_1 vss vss rppd w=0.5u l=144u

* reference amplifier, PMOS pair into an NMOS mirror
* the tail is a long PMOS held on by its grounded gate, so the loop needs no bias start-up
XPreference_tail reference_amplifier_tail vss vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
XPreference_in reference_mirror reference_tap reference_amplifier_tail vdd sg13_lv_pmos w=4u l=8u ng=2
XPreference_vreg reference_level vreg_tap reference_amplifier_tail vdd sg13_lv_pmos w=4u l=8u ng=2
XNreference_mirror_in reference_mirror reference_mirror vss vss sg13_lv_nmos w=4u l=16u ng=2
XNreference_mirror_out reference_level reference_mirror vss vss sg13_lv_nmos w=4u l=16u ng=2
* dominant pole of the reference loop, about 5 pF, split so that it starts near its final value
XCreference_top reference_level vdd cap_cmim w=42u l=42u
XCreference_bottom reference_level vss cap_cmim w=42u l=42u

* three copies of the reference feed the sink replica
XPcopy0 sink_level reference_level vdd vdd sg13_lv_pmos w=2u l=1u ng=2
XPcopy1 sink_level reference_level vdd vdd sg13_lv_pmos w=2u l=1u ng=2
XPcopy2 sink_level reference_level vdd vdd sg13_lv_pmos w=2u l=1u ng=2

* sink replica, three 0.3 um fingers in series, about 1/1500 of the set; it is a diode
* because the set is saturated at VREG, and its low impedance restores the level after a switching
XNreplica_top sink_level sink_level replica_mid1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XNreplica_middle replica_mid1 sink_level replica_mid0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XNreplica_bottom replica_mid0 sink_level vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* level decoupling, split so that the level starts near 0.8 V when the supply ramps
* the upper one in two halves, as the kit allows at most 5625 um2 a MIM
XClevel_top0 sink_level vdd cap_cmim w=44u l=88u
XClevel_top1 sink_level vdd cap_cmim w=44u l=88u
XClevel_bottom sink_level vss cap_cmim w=50u l=50u

* power devices in saturation at VREG 1.0 V, driven up to the sink level and not to VDD,
* so the pair carries about 22 mA at slow and about 26 mA at fast
* snk1 keeps its sixth of the set so that its turn-off travel stays inside the window
* at the detector's delay of about 0.9 ns
* The segments and their buffers are drawn in fingers of 5 to 8.3 um, because every finger is
* a device in the extracted netlist. A finger of 7 um or more carries about 28% more per um than the
* 1 um fingers of the first sizing, so the segments were cut from 21 and 126 um to hold the
* slow current.
XN1 vreg g1 vss vss sg13_lv_nmos w=16.4u l=0.13u ng=2
XN2 vreg g2 vss vss sg13_lv_nmos w=98.4u l=0.13u ng=12

* snk1 buffer into about 20 fF of gate; the second stage pulls up from the level, with
* 0.2 to 0.6 V less drive than from VDD, so it is four times as wide as the pull-down
XB1an b1 snk1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XB1ap b1 snk1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XB1bn g1 b1 vss vss sg13_lv_nmos w=12u l=0.13u ng=2
XB1bp g1 b1 sink_level vdd sg13_lv_pmos w=48u l=0.13u ng=6

* snk2 buffer into about 0.12 pF of gate, sized as the snk1 buffer
XB2an b2 snk2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XB2ap b2 snk2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2
XB2bn g2 b2 vss vss sg13_lv_nmos w=30u l=0.13u ng=4
XB2bp g2 b2 sink_level vdd sg13_lv_pmos w=100u l=0.13u ng=12
.ends sink_array
