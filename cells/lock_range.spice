* Lock-range detector: skewed starved inverters on X and the proportional command gates
.subckt lock_range x ud arm tune_lo0 tune_lo1 tune_lo2 tune_hi0 tune_hi1 tune_hi2 pbias nbias src1 src2 snk1 snk2 in_range vdd vss

* Each detector is the centre inverter with n sense units fed by m unit currents, so it trips
* about ln(n/m) / (gm/ID) away from the centre. The lower detectors have n > m, the upper ones
* n = 1 < m. A tuning leg adds current, a lower one while its bit is low and an upper one while its
* bit is high, so a higher code widens both sides.

* lo1, two sense units
XMlo1S vlo1 pbias vdd vdd sg13_lv_pmos w=3.41u l=1u ng=1
XMlo1W0 slo10 tune_lo0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMlo1K0 vlo1 pbias slo10 vdd sg13_lv_pmos w=0.22u l=1u ng=1
XMlo1W1 slo11 tune_lo1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMlo1K1 vlo1 pbias slo11 vdd sg13_lv_pmos w=0.43u l=1u ng=1
XMlo1W2 slo12 tune_lo2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMlo1K2 vlo1 pbias slo12 vdd sg13_lv_pmos w=0.86u l=1u ng=1
XMlo1P dlo1 x vlo1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMlo1N0 dlo1 x vss vss sg13_lv_nmos w=4u l=0.28u ng=1
XMlo1N1 dlo1 x vss vss sg13_lv_nmos w=4u l=0.28u ng=1

* lo2, three sense units
XMlo2S vlo2 pbias vdd vdd sg13_lv_pmos w=2.99u l=1u ng=1
XMlo2W0 slo20 tune_lo0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMlo2K0 vlo2 pbias slo20 vdd sg13_lv_pmos w=0.47u l=1u ng=1
XMlo2W1 slo21 tune_lo1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMlo2K1 vlo2 pbias slo21 vdd sg13_lv_pmos w=0.95u l=1u ng=1
XMlo2W2 slo22 tune_lo2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMlo2K2 vlo2 pbias slo22 vdd sg13_lv_pmos w=1.89u l=1u ng=1
XMlo2P dlo2 x vlo2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMlo2N0 dlo2 x vss vss sg13_lv_nmos w=4u l=0.28u ng=1
XMlo2N1 dlo2 x vss vss sg13_lv_nmos w=4u l=0.28u ng=1
XMlo2N2 dlo2 x vss vss sg13_lv_nmos w=4u l=0.28u ng=1

* hi1, one sense unit
XMhi1S vhi1 pbias vdd vdd sg13_lv_pmos w=2.81u l=1u ng=1
XMhi1W0 shi10 thb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhi1K0 vhi1 pbias shi10 vdd sg13_lv_pmos w=0.18u l=1u ng=1
XMhi1W1 shi11 thb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhi1K1 vhi1 pbias shi11 vdd sg13_lv_pmos w=0.37u l=1u ng=1
XMhi1W2 shi12 thb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhi1K2 vhi1 pbias shi12 vdd sg13_lv_pmos w=0.74u l=1u ng=1
XMhi1P dhi1 x vhi1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMhi1N0 dhi1 x vss vss sg13_lv_nmos w=4u l=0.28u ng=1

* hi2, one sense unit
XMhi2S vhi2 pbias vdd vdd sg13_lv_pmos w=4.7u l=1u ng=1
XMhi2W0 shi20 thb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhi2K0 vhi2 pbias shi20 vdd sg13_lv_pmos w=0.48u l=1u ng=1
XMhi2W1 shi21 thb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhi2K1 vhi2 pbias shi21 vdd sg13_lv_pmos w=0.965u l=1u ng=1
XMhi2W2 shi22 thb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhi2K2 vhi2 pbias shi22 vdd sg13_lv_pmos w=1.925u l=1u ng=1
XMhi2P dhi2 x vhi2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMhi2N0 dhi2 x vss vss sg13_lv_nmos w=4u l=0.28u ng=1

* tune_hi inverters
XMTH0N thb0 tune_hi0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTH0P thb0 tune_hi0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMTH1N thb1 tune_hi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTH1P thb1 tune_hi1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMTH2N thb2 tune_hi2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTH2P thb2 tune_hi2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* direction enables, settled before X reaches an edge
XMUBN udb ud vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMUBP udb ud vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSE1 srcen_b ud nse vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMSE2 nse arm vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMSE3 srcen_b ud vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSE4 srcen_b arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMKE1 snken_b udb nke vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMKE2 nke arm vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMKE3 snken_b udb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMKE4 snken_b arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMKE5 snken snken_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMKE6 snken snken_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* Every detector output goes first into the same inverter, whose threshold sits near the centre's
* rest level, so every trip point is taken at about the same drain voltage as the centre's.

* source commands
XMBlo1N blo1 dlo1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMBlo1P blo1 dlo1 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMS1P1 ns1 srcen_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMS1P2 src1 blo1 ns1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMS1N1 src1 srcen_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMS1N2 src1 blo1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMBlo2N blo2 dlo2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMBlo2P blo2 dlo2 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMS2P1 ns2 srcen_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMS2P2 src2 blo2 ns2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMS2N1 src2 srcen_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMS2N2 src2 blo2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* sink commands
XMAhi1N ahi1 dhi1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMAhi1P ahi1 dhi1 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMK1N1 nk1 ahi1 nk1s vss sg13_lv_nmos w=2u l=0.13u ng=2
XMK1N2 nk1s snken vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMK1P1 nk1 ahi1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMK1P2 nk1 snken vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMK1ON snk1 nk1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMK1OP snk1 nk1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3
XMAhi2N ahi2 dhi2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMAhi2P ahi2 dhi2 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMK2N1 nk2 ahi2 nk2s vss sg13_lv_nmos w=2u l=0.13u ng=2
XMK2N2 nk2s snken vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMK2P1 nk2 ahi2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMK2P2 nk2 snken vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMK2ON snk2 nk2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMK2OP snk2 nk2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3

* in_range, high while neither first detector has tripped
XMRIN ahb1 ahi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRIP ahb1 ahi1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMRN1 nr blo1 nrn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRN2 nrn ahb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRP1 nr blo1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMRP2 nr ahb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMRON in_range nr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMROP in_range nr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends lock_range
