* Proportional NMOS sink from VREG in two segments
.subckt sink_array snk1 snk2 vreg vdd vss

* reference current: a PMOS replica held at VREG while it carries VREG / 204 kohm, as in the
* source level of the coarse array, so the current follows rppd and not the corner
XPreference_top reference_mid reference_level vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XPreference_bottom reference_drain reference_level reference_mid vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* reference and VREG dividers, both taken at 0.4
XRreference0 reference_drain reference_3 vss rppd w=0.5u l=72u
XRreference1 reference_3 reference_2 vss rppd w=0.5u l=72u
XRreference2 reference_2 reference_tap vss rppd w=0.5u l=72u
XRreference3 reference_tap reference_1 vss rppd w=0.5u l=72u
XRreference4 reference_1 vss vss rppd w=0.5u l=72u
XRdivider0 vreg divider_3 vss rppd w=0.5u l=144u
XRdivider1 divider_3 divider_2 vss rppd w=0.5u l=144u
XRdivider2 divider_2 vreg_tap vss rppd w=0.5u l=144u
XRdivider3 vreg_tap divider_1 vss rppd w=0.5u l=144u
XRdivider4 divider_1 vss vss rppd w=0.5u l=144u

* reference amplifier, PMOS pair into an NMOS mirror
* the tail is a long PMOS held on by its grounded gate, so the loop needs no bias start-up
XPreference_tail reference_amplifier_tail vss vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
XPreference_in reference_mirror reference_tap reference_amplifier_tail vdd sg13_lv_pmos w=2u l=0.5u ng=2
XPreference_vreg reference_level vreg_tap reference_amplifier_tail vdd sg13_lv_pmos w=2u l=0.5u ng=2
XNreference_mirror_in reference_mirror reference_mirror vss vss sg13_lv_nmos w=2u l=1u ng=2
XNreference_mirror_out reference_level reference_mirror vss vss sg13_lv_nmos w=2u l=1u ng=2
* dominant pole of the reference loop, about 1 pF
XCreference reference_level vss cap_cmim w=26u l=26u

* three copies of the reference replica feed the sink replica at VREG
XPcopy0_top copy_mid0 reference_level vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XPcopy0_bottom sink_replica reference_level copy_mid0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XPcopy1_top copy_mid1 reference_level vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XPcopy1_bottom sink_replica reference_level copy_mid1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XPcopy2_top copy_mid2 reference_level vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XPcopy2_bottom sink_replica reference_level copy_mid2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* sink replica, three 0.3 um fingers in series, about a thousandth of the set
XNreplica_top sink_replica sink_level replica_mid1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XNreplica_middle replica_mid1 sink_level replica_mid0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XNreplica_bottom replica_mid0 sink_level vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* sink amplifier, NMOS pair at VREG into a PMOS mirror, output on the level
XNsink_tail sink_amplifier_tail vdd vss vss sg13_lv_nmos w=0.5u l=4u ng=1
XNsink_in sink_mirror sink_replica sink_amplifier_tail vss sg13_lv_nmos w=2u l=0.5u ng=2
XNsink_vreg sink_level vreg sink_amplifier_tail vss sg13_lv_nmos w=2u l=0.5u ng=2
XPsink_mirror_in sink_mirror sink_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4
XPsink_mirror_out sink_level sink_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4

* level decoupling, split so that the level starts near 0.8 V when the supply ramps
XClevel_top sink_level vdd cap_cmim w=61u l=61u
XClevel_bottom sink_level vss cap_cmim w=40u l=40u

* power devices in saturation at VREG 1.0 V, driven up to the sink level and not to VDD,
* so the pair carries about 21 mA at slow and about 25 mA at fast
* snk1 keeps its sixth of the set so that its turn-off travel stays inside the window
* at the detector's delay of about 0.9 ns
XN1 vreg g1 vss vss sg13_lv_nmos w=21u l=0.13u ng=21
XN2 vreg g2 vss vss sg13_lv_nmos w=126u l=0.13u ng=126

* snk1 buffer; the second stage pulls up from the level with about 0.3 V less drive
XB1an b1 snk1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
XB1ap b1 snk1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3
XB1bn g1 b1 vss vss sg13_lv_nmos w=6u l=0.13u ng=6
XB1bp g1 b1 sink_level vdd sg13_lv_pmos w=20u l=0.13u ng=20

* snk2 buffer into about 0.15 pF of gate
XB2an b2 snk2 vss vss sg13_lv_nmos w=3u l=0.13u ng=3
XB2ap b2 snk2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
XB2bn g2 b2 vss vss sg13_lv_nmos w=12u l=0.13u ng=12
XB2bp g2 b2 sink_level vdd sg13_lv_pmos w=40u l=0.13u ng=40
.ends sink_array
