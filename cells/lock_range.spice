* Lock-range detector: skewed starved inverters on X and the proportional command gates
.subckt lock_range x ud arm hold_src2 hold_snk2 tune_lo0 tune_lo1 tune_lo2 tune_hi0 tune_hi1 tune_hi2 pbias nbias src1 src2 snk1 snk2 in_range vdd vss

* Each detector is the centre inverter with n sense units fed by m unit currents, so it trips
* about ln(n/m) / (gm/ID) away from the centre. The lower detectors have n > m, the upper ones
* n < m. A tuning leg adds current, a lower one while its bit is low and an upper one while its
* bit is high, so a higher code widens both sides.
* Every second stage is a small replica of the centre on the detector output, so the detector is
* read near the centre's own drain voltage and its drain-induced shift cancels.
* Sources are 0.5 um long like the centre's starve device, 4 um to one unit current, and the
* sense devices are the centre's 8/0.14 unit.

* lo1: 2 sense units, 1.58 unit currents at the default code
Xlo1S vlo1 pbias vdd vdd sg13_lv_pmos w=4.52u l=0.5u ng=1
Xlo1W0 slo10 tune_lo0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xlo1K0 vlo1 pbias slo10 vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
Xlo1W1 slo11 tune_lo1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xlo1K1 vlo1 pbias slo11 vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
Xlo1W2 slo12 tune_lo2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xlo1K2 vlo1 pbias slo12 vdd sg13_lv_pmos w=2.4u l=0.5u ng=1
Xlo1N0 vlo1 x vss vss sg13_lv_nmos w=8u l=0.14u ng=4
Xlo1N1 vlo1 x vss vss sg13_lv_nmos w=8u l=0.14u ng=4
* second stage at 0.25 units
Xlo1RS elo1 pbias vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
Xlo1RN elo1 vlo1 vss vss sg13_lv_nmos w=2u l=0.14u ng=1

* lo2: 2 sense units, 1.18 unit currents at the default code
Xlo2S vlo2 pbias vdd vdd sg13_lv_pmos w=3.52u l=0.5u ng=1
Xlo2W0 slo20 tune_lo0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xlo2K0 vlo2 pbias slo20 vdd sg13_lv_pmos w=0.4u l=0.5u ng=1
Xlo2W1 slo21 tune_lo1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xlo2K1 vlo2 pbias slo21 vdd sg13_lv_pmos w=0.8u l=0.5u ng=1
Xlo2W2 slo22 tune_lo2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xlo2K2 vlo2 pbias slo22 vdd sg13_lv_pmos w=1.6u l=0.5u ng=1
Xlo2N0 vlo2 x vss vss sg13_lv_nmos w=8u l=0.14u ng=4
Xlo2N1 vlo2 x vss vss sg13_lv_nmos w=8u l=0.14u ng=4
* second stage at 0.25 units
Xlo2RS elo2 pbias vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
Xlo2RN elo2 vlo2 vss vss sg13_lv_nmos w=2u l=0.14u ng=1

* hi1: 1 sense units, 1.40 unit currents at the default code
Xhi1S vhi1 pbias vdd vdd sg13_lv_pmos w=3.2u l=0.5u ng=1
Xhi1W0 shi10 thb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xhi1K0 vhi1 pbias shi10 vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
Xhi1W1 shi11 thb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xhi1K1 vhi1 pbias shi11 vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
Xhi1W2 shi12 thb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xhi1K2 vhi1 pbias shi12 vdd sg13_lv_pmos w=2.4u l=0.5u ng=1
Xhi1N0 vhi1 x vss vss sg13_lv_nmos w=8u l=0.14u ng=4
* second stage at 0.50 units, its pull-up sets the rise into the sink gate
Xhi1RS ehi1 pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
Xhi1RN ehi1 vhi1 vss vss sg13_lv_nmos w=4u l=0.14u ng=2

* hi2: 1 sense units, 2.37 unit currents at the default code
Xhi2S vhi2 pbias vdd vdd sg13_lv_pmos w=4.68u l=0.5u ng=1
Xhi2W0 shi20 thb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xhi2K0 vhi2 pbias shi20 vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
Xhi2W1 shi21 thb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xhi2K1 vhi2 pbias shi21 vdd sg13_lv_pmos w=2.4u l=0.5u ng=1
Xhi2W2 shi22 thb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xhi2K2 vhi2 pbias shi22 vdd sg13_lv_pmos w=4.8u l=0.5u ng=1
Xhi2N0 vhi2 x vss vss sg13_lv_nmos w=8u l=0.14u ng=4
* second stage at 0.50 units, its pull-up sets the rise into the sink gate
Xhi2RS ehi2 pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
Xhi2RN ehi2 vhi2 vss vss sg13_lv_nmos w=4u l=0.14u ng=2

* tune_hi inverters
XTH0N thb0 tune_hi0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XTH0P thb0 tune_hi0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XTH1N thb1 tune_hi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XTH1P thb1 tune_hi1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XTH2N thb2 tune_hi2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XTH2P thb2 tune_hi2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* direction enables, settled before X reaches an edge
XUBN udb ud vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XUBP udb ud vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XSE1 srcen_b ud nse vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XSE2 nse arm vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XSE3 srcen_b ud vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XSE4 srcen_b arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XKE1 snken_b udb nke vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XKE2 nke arm vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XKE3 snken_b udb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XKE4 snken_b arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XKE5 snken snken_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XKE6 snken snken_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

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
XK2E1 snk2en_b udb nk2e1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XK2E2 nk2e1 arm nk2e2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XK2E3 nk2e2 nhk vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XK2E4 snk2en_b udb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XK2E5 snk2en_b arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XK2E6 snk2en_b nhk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XK2E7 snk2en snk2en_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XK2E8 snk2en snk2en_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* source commands, src = not elo and not srcen_b
XS1P1 ns1 srcen_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XS1P2 src1 elo1 ns1 vdd sg13_lv_pmos w=6u l=0.13u ng=3
XS1N1 src1 srcen_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XS1N2 src1 elo1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XS2P1 ns2 src2en_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XS2P2 src2 elo2 ns2 vdd sg13_lv_pmos w=6u l=0.13u ng=3
XS2N1 src2 src2en_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XS2N2 src2 elo2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* sink commands, snk = ehi and snken
XK1N1 nk1 ehi1 nk1s vss sg13_lv_nmos w=2u l=0.13u ng=2
XK1N2 nk1s snken vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XK1P1 nk1 ehi1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XK1P2 nk1 snken vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XK1ON snk1 nk1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XK1OP snk1 nk1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XK2N1 nk2 ehi2 nk2s vss sg13_lv_nmos w=2u l=0.13u ng=2
XK2N2 nk2s snk2en vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XK2P1 nk2 ehi2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XK2P2 nk2 snk2en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XK2ON snk2 nk2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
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
