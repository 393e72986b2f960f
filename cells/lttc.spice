* LTTC comparator: starved centre inverter on X, its reset switches and the shared bias
* in_range is no longer used inside (the release latch is gone); the pin stays until the block is
* redrawn, so that the core and the benches keep their connections.
.subckt lttc x rst arm in_range ud pbias nbias vdd vss

* bias reference
* The stage current follows vdd - Vgs over the resistor and moves with the corner. Every trip point
* on X is a ratio of currents from this one bias, so the window does not depend on it to first order.
XR1 vdd nbias vss rhigh w=0.5u l=14u
XMB1 nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* 1:3 into the PMOS diode, which sets the unit current of about 57 uA at typical. The detector
* spends the current up to its budget, because its delay on a ramp falls with it.
XMB2 pbias nbias vss vss sg13_lv_nmos w=6u l=0.5u ng=1
XMB3 pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XCP pbias vdd cap_cmim w=8u l=8u
XCN nbias vss cap_cmim w=8u l=8u

* centre inverter
* Starved down to its starve device, so X rests where the sense device carries one unit current.
* The sense device is the detectors' unit: 1.12 um2 for the mismatch budget. At one unit current it
* sits in moderate inversion (gm/ID about 16 at typical). Four fingers halve its drain junction.
XMCS c1 pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMCN c1 x vss vss sg13_lv_nmos w=8u l=0.14u ng=4

* reset switches
* The strong switch centres X from anywhere while rst is high and arm is low (enable to the first
* lock, a forced refresh). A refresh with arm high closes only the weak switch, one 80 um NMOS whose
* resistance the centre inverter's gain divides by about 35: about 0.4 us on X at typical, so X
* keeps following a droop that starts inside the refresh, and nothing is gated.
XMSN c1 close x vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSP c1 closeb x vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMW c1 weak x vss sg13_lv_nmos w=0.15u l=80u ng=1
* The weak switch's gate moves X by 10 to 14 mV through its channel charge, which would shift the
* window for the whole refresh cycle. A dummy of half its gate, both ends on X and driven by weakb,
* takes the same charge back; its shorter channel answers first, so X dips for about a nanosecond.
XMWD x weakb x vss sg13_lv_nmos w=0.15u l=40u ng=1

* gain stage, a replica of the centre
* Its supply is cut and its output held low while the strong switch is closed.
XMGS vg pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMGE c2 close vg vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMGN c2 c1 vss vss sg13_lv_nmos w=8u l=0.14u ng=4
XMGC c2 close vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* switch drive, close = rst and not arm
XMA1 armb arm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA2 armb arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMD1 closeb rst nd1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMD2 nd1 armb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMD3 closeb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMD4 closeb armb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMD5 close closeb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMD6 close closeb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* weak switch drive, weak = rst and arm
XMK1 weakb rst nk1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMK2 nk1 arm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMK3 weakb rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMK4 weakb arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMK5 weak weakb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMK6 weak weakb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* ud, low while the strong switch is closed
* c2 rests near 0.4 V once released, so the NOR is kept weak to bound its crowbar current.
XMU1 ud c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMU2 ud close vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMU3 ud c2 nu1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMU4 nu1 close vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends lttc
