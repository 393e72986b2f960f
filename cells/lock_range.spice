* Lock-range detector: skewed starved inverters on X and the proportional command gates
.subckt lock_range x ud arm hold_src2 hold_snk2 tune_lo0 tune_lo1 tune_lo2 tune_hi0 tune_hi1 tune_hi2 pbias nbias src1 src2 snk1 snk2 in_range vdd vss

* Each detector is the centre inverter with n sense units fed by m unit currents, so it trips
* about ln(n/m) / (gm/ID) away from the centre. The lower detectors have n > m, the upper ones
* n < m. Only the first detectors have tuning legs: a lower leg adds current while its bit is low
* and an upper leg while its bit is high, so a higher code widens both first edges and leaves the
* second edges alone.
* The source devices' gates follow X through 54 fF of MIM and settle to pbias through about
* 33 kOhm of rhigh (3 ns at typical). On a slow ramp the stage is class A and trips where the
* centre's ratio puts it, and on a fast step the source pushes while the sense device pulls,
* so the way back is as fast as the way out. The lag of about 3 ns moves the edges on the
* 0.5 mV/ns ramp of the window testbench by under 1 mV by hand.
* Every second stage is a one-unit replica of the centre on the detector output, with its source
* device coupled to its input the same way, so the detector is read near the centre's own drain
* voltage and its drain-induced shift cancels.
* Sources are 0.5 um long like the centre's starve device, 4 um to one unit current, and the
* sense devices are the centre's 8/0.14 unit.

* lo1: 2 sense units, 1.65 unit currents at the default code, about 0.014 a tuning step
XClo1 glo1 x cap_cmim w=6u l=6u
XRlo1 pbias glo1 vss rhigh w=0.5u l=10u
Xlo1S vlo1 glo1 vdd vdd sg13_lv_pmos w=6.44u l=0.5u ng=1
Xlo1W0 slo10 tune_lo0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xlo1K0 vlo1 glo1 slo10 vdd sg13_lv_pmos w=0.3u l=2.7u ng=1
Xlo1W1 slo11 tune_lo1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xlo1K1 vlo1 glo1 slo11 vdd sg13_lv_pmos w=0.3u l=1.34u ng=1
Xlo1W2 slo12 tune_lo2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xlo1K2 vlo1 glo1 slo12 vdd sg13_lv_pmos w=0.3u l=0.67u ng=1
Xlo1N0 vlo1 x vss vss sg13_lv_nmos w=8u l=0.14u ng=4
Xlo1N1 vlo1 x vss vss sg13_lv_nmos w=8u l=0.14u ng=4
* second stage at one unit
XClo1R plo1 vlo1 cap_cmim w=3u l=3u
XRlo1R pbias plo1 vss rhigh w=0.5u l=30u
Xlo1RS elo1 plo1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
Xlo1RN elo1 vlo1 vss vss sg13_lv_nmos w=8u l=0.14u ng=4

* lo2: 2 sense units, 1.49 unit currents
XClo2 glo2 x cap_cmim w=6u l=6u
XRlo2 pbias glo2 vss rhigh w=0.5u l=10u
Xlo2S vlo2 glo2 vdd vdd sg13_lv_pmos w=5.97u l=0.5u ng=1
Xlo2N0 vlo2 x vss vss sg13_lv_nmos w=8u l=0.14u ng=4
Xlo2N1 vlo2 x vss vss sg13_lv_nmos w=8u l=0.14u ng=4
* second stage at one unit
XClo2R plo2 vlo2 cap_cmim w=3u l=3u
XRlo2R pbias plo2 vss rhigh w=0.5u l=30u
Xlo2RS elo2 plo2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
Xlo2RN elo2 vlo2 vss vss sg13_lv_nmos w=8u l=0.14u ng=4

* hi1: 1 sense unit, 1.18 unit currents at the default code, about 0.01 a tuning step
XChi1 ghi1 x cap_cmim w=6u l=6u
XRhi1 pbias ghi1 vss rhigh w=0.5u l=10u
Xhi1S vhi1 ghi1 vdd vdd sg13_lv_pmos w=4.57u l=0.5u ng=1
Xhi1W0 shi10 thb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xhi1K0 vhi1 ghi1 shi10 vdd sg13_lv_pmos w=0.3u l=4u ng=1
Xhi1W1 shi11 thb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xhi1K1 vhi1 ghi1 shi11 vdd sg13_lv_pmos w=0.3u l=2u ng=1
Xhi1W2 shi12 thb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xhi1K2 vhi1 ghi1 shi12 vdd sg13_lv_pmos w=0.3u l=1u ng=1
Xhi1N0 vhi1 x vss vss sg13_lv_nmos w=8u l=0.14u ng=4
* second stage at one unit
XChi1R phi1 vhi1 cap_cmim w=3u l=3u
XRhi1R pbias phi1 vss rhigh w=0.5u l=30u
Xhi1RS ehi1 phi1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
Xhi1RN ehi1 vhi1 vss vss sg13_lv_nmos w=8u l=0.14u ng=4

* hi2: 1 sense unit, 1.32 unit currents
XChi2 ghi2 x cap_cmim w=6u l=6u
XRhi2 pbias ghi2 vss rhigh w=0.5u l=10u
Xhi2S vhi2 ghi2 vdd vdd sg13_lv_pmos w=5.27u l=0.5u ng=1
Xhi2N0 vhi2 x vss vss sg13_lv_nmos w=8u l=0.14u ng=4
* second stage at one unit
XChi2R phi2 vhi2 cap_cmim w=3u l=3u
XRhi2R pbias phi2 vss rhigh w=0.5u l=30u
Xhi2RS ehi2 phi2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
Xhi2RN ehi2 vhi2 vss vss sg13_lv_nmos w=8u l=0.14u ng=4

* tune_hi inverters
XTH0N thb0 tune_hi0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XTH0P thb0 tune_hi0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XTH1N thb1 tune_hi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XTH1P thb1 tune_hi1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XTH2N thb2 tune_hi2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XTH2P thb2 tune_hi2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* direction enables, settled before X reaches an edge
* The sink side has one inverter more than the source side, and on the drawn block (about 12 fF of
* wiring a node) snken came 470 ps after ehi1 at slow, so its NANDs and inverter are twice the
* source side's and udb four times its former size.
XUBN udb ud vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XUBP udb ud vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XSE1 srcen_b ud nse vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XSE2 nse arm vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XSE3 srcen_b ud vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XSE4 srcen_b arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XKE1 snken_b udb nke vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XKE2 nke arm vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XKE3 snken_b udb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XKE4 snken_b arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XKE5 snken snken_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XKE6 snken snken_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1

* Second segments' own enables: for the first cycles of a recovery the controller holds off the
* second segment opposite to the step. Static by the time X reaches the second edge, so NAND3s are
* fast enough.
XHSI nhs hold_src2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XHSP nhs hold_src2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XHKI nhk hold_snk2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XHKP nhk hold_snk2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XS2E1 src2en_b ud ns2e1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XS2E2 ns2e1 arm ns2e2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XS2E3 ns2e2 nhs vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XS2E4 src2en_b ud vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XS2E5 src2en_b arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XS2E6 src2en_b nhs vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XK2E1 snk2en_b udb nk2e1 vss sg13_lv_nmos w=1.8u l=0.13u ng=1
XK2E2 nk2e1 arm nk2e2 vss sg13_lv_nmos w=1.8u l=0.13u ng=1
XK2E3 nk2e2 nhk vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1
XK2E4 snk2en_b udb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XK2E5 snk2en_b arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XK2E6 snk2en_b nhk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XK2E7 snk2en snk2en_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XK2E8 snk2en snk2en_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1

* source commands, src = not elo and srcen
* A small inverter takes elo off the second stage, so the stage sees about 3 um of gate, and a
* NAND and a wide inverter drive the segment driver's gates.
XSEI srcen srcen_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XSEJ srcen srcen_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XS1IN elb1 elo1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XS1IP elb1 elo1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XS1A1 ns1 elb1 ns1s vss sg13_lv_nmos w=4u l=0.13u ng=2
XS1A2 ns1s srcen vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XS1A3 ns1 elb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XS1A4 ns1 srcen vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XS1ON src1 ns1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XS1OP src1 ns1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=3
XS2IN elb2 elo2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XS2IP elb2 elo2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XS2A1 ns2 elb2 ns2s vss sg13_lv_nmos w=6u l=0.13u ng=3
XS2A2 ns2s src2en vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XS2A3 ns2 elb2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XS2A4 ns2 src2en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XS2EI src2en src2en_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XS2EJ src2en src2en_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XS2ON src2 ns2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XS2OP src2 ns2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=6

* sink commands, snk = ehi and snken
XK1N1 nk1 ehi1 nk1s vss sg13_lv_nmos w=2u l=0.13u ng=2
XK1N2 nk1s snken vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XK1P1 nk1 ehi1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XK1P2 nk1 snken vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XK1ON snk1 nk1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XK1OP snk1 nk1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XK2N1 nk2 ehi2 nk2s vss sg13_lv_nmos w=2u l=0.13u ng=2
XK2N2 nk2s snk2en vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XK2P1 nk2 ehi2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XK2P2 nk2 snk2en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XK2ON snk2 nk2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XK2OP snk2 nk2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* in_range, high while neither first detector has tripped
XRIN ehb1 ehi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XRIP ehb1 ehi1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XRN1 nr elo1 nrn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XRN2 nrn ehb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XRP1 nr elo1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XRP2 nr ehb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XRON in_range nr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XROP in_range nr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends lock_range
